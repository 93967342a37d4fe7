magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2546 -2400 2692 2400
<< metal3 >>
rect -1286 1112 1286 1140
rect -1286 -1112 1202 1112
rect 1266 -1112 1286 1112
rect -1286 -1140 1286 -1112
<< via3 >>
rect 1202 -1112 1266 1112
<< mimcap >>
rect -1246 1060 954 1100
rect -1246 -1060 -1206 1060
rect 914 -1060 954 1060
rect -1246 -1100 954 -1060
<< mimcapcontact >>
rect -1206 -1060 914 1060
<< metal4 >>
rect 1186 1112 1282 1128
rect -1207 1060 915 1061
rect -1207 -1060 -1206 1060
rect 914 -1060 915 1060
rect -1207 -1061 915 -1060
rect 1186 -1112 1202 1112
rect 1266 -1112 1282 1112
rect 1186 -1128 1282 -1112
<< properties >>
string FIXED_BBOX -1286 -1140 994 1140
string gencell sky130_fd_pr__cap_mim_m3_1
string library sky130
string parameters w 11 l 11 val 250.36 carea 2.00 cperi 0.19 class capacitor nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100
<< end >>
