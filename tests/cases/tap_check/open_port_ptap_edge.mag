magic
tech sky130A
magscale 1 2
timestamp 1797736595
<< checkpaint >>
rect -1260 -1260 1360 1356
<< psubdiff >>
rect 0 65 100 96
rect 0 31 33 65
rect 67 31 100 65
rect 0 0 100 31
<< psubdiffcont >>
rect 33 31 67 65
<< locali >>
rect 0 31 33 65
rect 67 31 100 65
<< viali >>
rect 33 31 67 65
<< metal1 >>
rect 0 65 100 77
rect 0 31 33 65
rect 67 31 100 65
rect 0 19 100 31
rect 0 78 100 106
<< labels >>
rlabel metal1 0 78 100 106 0 SUB
port 1 nsew
<< end >>
