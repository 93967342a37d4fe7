magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -3046 -2900 3192 2900
<< metal3 >>
rect -1786 1612 1786 1640
rect -1786 -1612 1702 1612
rect 1766 -1612 1786 1612
rect -1786 -1640 1786 -1612
<< via3 >>
rect 1702 -1612 1766 1612
<< mimcap >>
rect -1746 1560 1454 1600
rect -1746 -1560 -1706 1560
rect 1414 -1560 1454 1560
rect -1746 -1600 1454 -1560
<< mimcapcontact >>
rect -1706 -1560 1414 1560
<< metal4 >>
rect 1686 1612 1782 1628
rect -1707 1560 1415 1561
rect -1707 -1560 -1706 1560
rect 1414 -1560 1415 1560
rect -1707 -1561 1415 -1560
rect 1686 -1612 1702 1612
rect 1766 -1612 1782 1612
rect 1686 -1628 1782 -1612
<< properties >>
string FIXED_BBOX -1786 -1640 1494 1640
string gencell sky130_fd_pr__cap_mim_m3_1
string library sky130
string parameters w 16 l 16 val 524.159 carea 2.00 cperi 0.19 class capacitor nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100
<< end >>
