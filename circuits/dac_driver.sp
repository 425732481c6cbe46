* DAC select driver

* select latch and break-before-make outputs of one path
* sel_n is dynamic: precharged high while s is low, pulled low once by valid,
* and held low until s falls even if valid drops first.
.subckt dac_driver_path q qb valid s dp dpb dn dnb z zb vdd vss
* select latch
xpre  sel_n s vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xset  sel_n valid foot vss sg13_lv_nmos w=1u l=0.13u
* foot shared with the zb pull-down
xfoot foot s vss vss sg13_lv_nmos w=2u l=0.13u

* zb low while s is high and undecided
xzbs  zb s vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xzbp  zb sel_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xzbn  zb sel_n foot vss sg13_lv_nmos w=1u l=0.13u
* four gates of 4 um and wiring, about 35 fF
xzn   z zb vss vss sg13_lv_nmos w=2u l=0.13u
xzp   z zb vdd vdd sg13_lv_pmos w=2u l=0.13u

* Pull dp or dn up only once z is low, so Bd leaves VCM before it reaches a
* reference. The decision is read from q and qb directly, because the
* comparator holds them until its next strobe, long after s has fallen.
xupz  up_z z vdd vdd sg13_lv_pmos w=2u l=0.13u
xups  up sel_n up_z vdd sg13_lv_pmos w=2u l=0.13u
xdpp  dp qb up vdd sg13_lv_pmos w=2u l=0.13u
xdnp  dn q up vdd sg13_lv_pmos w=2u l=0.13u

* hold the other line low; z high implies sel_n high, so z needs no pull-down
xdps  dp sel_n vss vss sg13_lv_nmos w=1u l=0.13u
xdpq  dp qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xdns  dn sel_n vss vss sg13_lv_nmos w=1u l=0.13u
xdnq  dn q vss vss sg13_lv_nmos w=0.5u l=0.13u

* complements for the transmission gates
xdpbn dpb dp vss vss sg13_lv_nmos w=1u l=0.13u
xdpbp dpb dp vdd vdd sg13_lv_pmos w=2u l=0.13u
xdnbn dnb dn vss vss sg13_lv_nmos w=1u l=0.13u
xdnbp dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u

* estimated wiring, 1 fF a node
cw_foot foot vss 1f
cw_sel_n sel_n vss 1f
cw_up up vss 1f
cw_up_z up_z vss 1f
.ends dac_driver_path

.subckt dac_driver q qb valid
+ s0 dp0 dp0b dn0 dn0b z0 z0b
+ s1 dp1 dp1b dn1 dn1b z1 z1b
+ s2 dp2 dp2b dn2 dn2b z2 z2b
+ vdd vss
x0 q qb valid s0 dp0 dp0b dn0 dn0b z0 z0b vdd vss dac_driver_path
x1 q qb valid s1 dp1 dp1b dn1 dn1b z1 z1b vdd vss dac_driver_path
x2 q qb valid s2 dp2 dp2b dn2 dn2b z2 z2b vdd vss dac_driver_path
.ends dac_driver
