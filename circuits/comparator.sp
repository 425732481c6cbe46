* StrongARM comparator with SR latch

.subckt comparator inp inn clk q qb valid vdd vss

* clock tail
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* long input pair for low offset and kick-back, and Vgs near Vth at 0.45 V common mode
xinp  xm inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4
xinn  xp inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4

* cross-coupled latch
xlnm  om op xm vss sg13_lv_nmos w=2u l=0.13u
xlnp  op om xp vss sg13_lv_nmos w=2u l=0.13u
xlpm  om op vdd vdd sg13_lv_pmos w=2u l=0.13u
xlpp  op om vdd vdd sg13_lv_pmos w=2u l=0.13u

* reset to vdd while clk is low; outputs sized for valid to fall within 0.2 ns
xrom  om clk vdd vdd sg13_lv_pmos w=3u l=0.13u
xrop  op clk vdd vdd sg13_lv_pmos w=3u l=0.13u
xrxm  xm clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xrxp  xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* matched output buffers keep the two latch nodes loaded alike
xbufm dm om vdd vss cmp_inv
xbufp dp op vdd vss cmp_inv

* SR latch holds q through reset; dm rises when inp is higher
xsetq q  dp qb vdd vss cmp_nor2
xsetb qb dm q  vdd vss cmp_nor2

* valid once either side has fallen; two NANDs with swapped inputs keep the loads matched
xvalm valid om op vdd vss cmp_nand2
xvalp valid op om vdd vss cmp_nand2

.ends comparator

* inverter
.subckt cmp_inv y a vdd vss
* sized for 10 fF in under 150 ps at the slow corner
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends cmp_inv

* two-input NOR
.subckt cmp_nor2 y a b vdd vss
* series PMOS doubled against the single NMOS
xpa mid a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=3u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.75u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.75u l=0.13u
.ends cmp_nor2

* two-input NAND
.subckt cmp_nand2 y a b vdd vss
* half of the valid driver
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xna y a mid vss sg13_lv_nmos w=1.5u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends cmp_nand2
