magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -3156 -3010 3302 3010
<< metal3 >>
rect -1896 1722 1896 1750
rect -1896 -1722 1812 1722
rect 1876 -1722 1896 1722
rect -1896 -1750 1896 -1722
<< via3 >>
rect 1812 -1722 1876 1722
<< mimcap >>
rect -1856 1670 1564 1710
rect -1856 -1670 -1816 1670
rect 1524 -1670 1564 1670
rect -1856 -1710 1564 -1670
<< mimcapcontact >>
rect -1816 -1670 1524 1670
<< metal4 >>
rect 1796 1722 1892 1738
rect -1817 1670 1525 1671
rect -1817 -1670 -1816 1670
rect 1524 -1670 1525 1670
rect -1817 -1671 1525 -1670
rect 1796 -1722 1812 1722
rect 1876 -1722 1892 1722
rect 1796 -1738 1892 -1722
<< properties >>
string FIXED_BBOX -1896 -1750 1604 1750
string gencell sky130_fd_pr__cap_mim_m3_1
string library sky130
string parameters w 17.1 l 17.1 val 597.816 carea 2.00 cperi 0.19 class capacitor nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100
<< end >>
