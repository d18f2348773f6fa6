magic
tech sky130A
magscale 1 2
timestamp 1797736595
<< checkpaint >>
rect -1260 -1260 1360 1356
<< nmos >>
rect 200 0 230 100
<< ndiff >>
rect 160 0 200 100
rect 230 0 270 100
<< poly >>
rect 200 -30 230 0
rect 200 100 230 130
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
<< labels >>
rlabel metal1 0 19 100 77 0 SUB
port 1 nsew
<< end >>
