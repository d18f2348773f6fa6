magic
tech sky130A
magscale 1 2
timestamp 1797757871
<< checkpaint >>
rect -1384 -1384 2176 2576
<< dnwell >>
rect -44 -44 836 1236
<< nwell >>
rect -124 1030 916 1316
rect -124 162 162 1030
rect 630 162 916 1030
rect -124 -124 916 162
<< metal1 >>
rect 356 871 436 917
rect 292 439 344 839
rect 448 439 500 839
rect 259 283 533 353
rect 0 0 96 96
use tok_ntap_hv_edge  bottom1
timestamp 1797757870
transform 1 0 96 0 1 0
box -66 -66 166 162
use tok_ntap_hv_edge  bottom2
timestamp 1797757870
transform 1 0 196 0 1 0
box -66 -66 166 162
use tok_ntap_hv_edge  bottom3
timestamp 1797757870
transform 1 0 296 0 1 0
box -66 -66 166 162
use tok_ntap_hv_edge  bottom4
timestamp 1797757870
transform 1 0 396 0 1 0
box -66 -66 166 162
use tok_ntap_hv_edge  bottom5
timestamp 1797757870
transform 1 0 496 0 1 0
box -66 -66 166 162
use tok_ntap_hv_edge  bottom6
timestamp 1797757870
transform 1 0 596 0 1 0
box -66 -66 166 162
use tok_nfet_hv_unit  core
timestamp 1797757870
transform 1 0 259 0 1 271
box 0 0 274 650
use tok_ntap_hv_corner  corner_lower_left
timestamp 1797757870
transform 1 0 0 0 1 0
box -66 -66 162 162
use tok_ntap_hv_corner  corner_lower_right
timestamp 1797757870
transform 1 0 696 0 1 0
box -66 -66 162 162
use tok_ntap_hv_corner  corner_upper_left
timestamp 1797757870
transform 1 0 0 0 1 1096
box -66 -66 162 162
use tok_ntap_hv_corner  corner_upper_right
timestamp 1797757870
transform 1 0 696 0 1 1096
box -66 -66 162 162
use tok_ntap_hv_edge  left1
timestamp 1797757870
transform 0 1 0 -1 0 196
box -66 -66 166 162
use tok_ntap_hv_edge  left2
timestamp 1797757870
transform 0 1 0 -1 0 296
box -66 -66 166 162
use tok_ntap_hv_edge  left3
timestamp 1797757870
transform 0 1 0 -1 0 396
box -66 -66 166 162
use tok_ntap_hv_edge  left4
timestamp 1797757870
transform 0 1 0 -1 0 496
box -66 -66 166 162
use tok_ntap_hv_edge  left5
timestamp 1797757870
transform 0 1 0 -1 0 596
box -66 -66 166 162
use tok_ntap_hv_edge  left6
timestamp 1797757870
transform 0 1 0 -1 0 696
box -66 -66 166 162
use tok_ntap_hv_edge  left7
timestamp 1797757870
transform 0 1 0 -1 0 796
box -66 -66 166 162
use tok_ntap_hv_edge  left8
timestamp 1797757870
transform 0 1 0 -1 0 896
box -66 -66 166 162
use tok_ntap_hv_edge  left9
timestamp 1797757870
transform 0 1 0 -1 0 996
box -66 -66 166 162
use tok_ntap_hv_edge  left10
timestamp 1797757870
transform 0 1 0 -1 0 1096
box -66 -66 166 162
use tok_ntap_hv_edge  right1
timestamp 1797757870
transform 0 1 696 -1 0 196
box -66 -66 166 162
use tok_ntap_hv_edge  right2
timestamp 1797757870
transform 0 1 696 -1 0 296
box -66 -66 166 162
use tok_ntap_hv_edge  right3
timestamp 1797757870
transform 0 1 696 -1 0 396
box -66 -66 166 162
use tok_ntap_hv_edge  right4
timestamp 1797757870
transform 0 1 696 -1 0 496
box -66 -66 166 162
use tok_ntap_hv_edge  right5
timestamp 1797757870
transform 0 1 696 -1 0 596
box -66 -66 166 162
use tok_ntap_hv_edge  right6
timestamp 1797757870
transform 0 1 696 -1 0 696
box -66 -66 166 162
use tok_ntap_hv_edge  right7
timestamp 1797757870
transform 0 1 696 -1 0 796
box -66 -66 166 162
use tok_ntap_hv_edge  right8
timestamp 1797757870
transform 0 1 696 -1 0 896
box -66 -66 166 162
use tok_ntap_hv_edge  right9
timestamp 1797757870
transform 0 1 696 -1 0 996
box -66 -66 166 162
use tok_ntap_hv_edge  right10
timestamp 1797757870
transform 0 1 696 -1 0 1096
box -66 -66 166 162
use tok_ntap_hv_edge  top1
timestamp 1797757870
transform 1 0 96 0 1 1096
box -66 -66 166 162
use tok_ntap_hv_edge  top2
timestamp 1797757870
transform 1 0 196 0 1 1096
box -66 -66 166 162
use tok_ntap_hv_edge  top3
timestamp 1797757870
transform 1 0 296 0 1 1096
box -66 -66 166 162
use tok_ntap_hv_edge  top4
timestamp 1797757870
transform 1 0 396 0 1 1096
box -66 -66 166 162
use tok_ntap_hv_edge  top5
timestamp 1797757870
transform 1 0 496 0 1 1096
box -66 -66 166 162
use tok_ntap_hv_edge  top6
timestamp 1797757870
transform 1 0 596 0 1 1096
box -66 -66 166 162
<< labels >>
rlabel metal1 448 439 500 839 0 D
port 1 nsew
rlabel metal1 356 871 436 917 0 G
port 2 nsew
rlabel metal1 292 439 344 839 0 S
port 3 nsew
rlabel metal1 259 283 533 353 0 B
port 4 nsew
rlabel metal1 0 0 96 96 0 WELL
port 5 nsew
<< end >>
