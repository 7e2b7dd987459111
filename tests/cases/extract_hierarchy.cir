* Deck netlist with a spiral in a cell of its own, a net of the deck's own name and a MOS at the top

.SUBCKT trap vss t x s g d
X$1 t x spiral_L1
M$2 s g d vss sg13_lv_nmos L=0.13u W=10u AS=2.5p AD=2.5p PS=11u
+ PD=11u rfmode=0
.ENDS trap

.SUBCKT spiral_L1 LA LB
1$1 LB LA \$3 inductor w=8u s=3u d=114u nr_r=1
.ENDS spiral_L1
