magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 387 314 854
<< pwell >>
rect 0 0 276 319
<< locali >>
rect 0 -17 276 17
rect 0 799 276 833
rect 121 340 155 408
rect 189 100 247 300
rect 189 300 247 700
rect 78 17 112 180
<< viali >>
rect 29 -17 63 17
rect 29 799 63 833
<< metal1 >>
rect 0 -48 276 48
rect 0 768 276 864
rect 100 400 130 500
<< labels >>
flabel metal1 0 -48 276 48 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 768 276 864 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 799 63 833 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel locali 121 340 155 408 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 213 357 247 391 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 816
<< end >>
