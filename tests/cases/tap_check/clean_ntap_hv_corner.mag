magic
tech sky130A
magscale 1 2
timestamp 1797736595
<< checkpaint >>
rect -1326 -1326 1422 1422
<< nwell >>
rect -66 -66 162 162
<< mvnsubdiff >>
rect 0 65 96 96
rect 0 31 31 65
rect 65 31 96 65
rect 0 0 96 31
<< mvnsubdiffcont >>
rect 31 31 65 65
<< locali >>
rect 0 65 96 96
rect 0 31 31 65
rect 65 31 96 65
rect 0 0 96 31
<< viali >>
rect 31 31 65 65
<< metal1 >>
rect 0 65 96 96
rect 0 31 31 65
rect 65 31 96 65
rect 0 0 96 31
<< labels >>
rlabel metal1 0 0 96 96 0 WELL
port 1 nsew
<< end >>
