* DCT pseudo-N-path resonator

* transmission gate
.subckt resonator_gate x y on onb vdd vss wn=1u wp=1u
* channel lengths for conduction at mid-rail at ss, 1.08 V, -20 C
xn x on y vss sg13_lv_nmos w={wn} l=0.5u
xp x onb y vdd sg13_lv_pmos w={wp} l=0.2u
.ends resonator_gate

* bootstrapped node-A switch
* The bottom plate follows the sense side, which must be the low-impedance or
* charge-neutral side (out for the sample switch, vg for the feedback switch).
.subckt resonator_switch a sense ctl vdd vss
* local phase copies
xi1n ctlb ctl vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p ctlb ctl vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n ctlr ctlb vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p ctlr ctlb vdd vdd sg13_lv_pmos w=1u l=0.13u
* Release the bottom plate late, after the gate has reached VDD, because a
* floating bottom plate would dip below ground while the gate charges.
xd1n hold1 ctlr vss vss sg13_lv_nmos w=0.5u l=0.3u
xd1p hold1 ctlr vdd vdd sg13_lv_pmos w=1u l=0.3u
xd2n hold2 hold1 vss vss sg13_lv_nmos w=0.5u l=0.3u
xd2p hold2 hold1 vdd vdd sg13_lv_pmos w=1u l=0.3u
xd3n hold hold2 vss vss sg13_lv_nmos w=1u l=0.3u
xd3p hold hold2 vdd vdd sg13_lv_pmos w=2u l=0.3u

* main switch, 300 to 350 ohm at slow with 0.9 VDD boost
xs a gate sense vss sg13_lv_nmos w=4u l=0.13u ng=2

* boost capacitor, 0.5 pF against about 45 fF on the gate side
xcb top bottom cap_cmim w=18.2u l=18.2u
* estimate: bottom-plate parasitic and gate wiring
cbottom bottom vss 8f
cgate gate vss 2f

* recharge to VDD while open, off once the gate is boosted
xm1 top gate vdd top sg13_lv_pmos w=1u l=0.13u
* bottom plate to ground while open
xm3 bottom hold vss vss sg13_lv_nmos w=4u l=0.13u
* bottom plate to the sense side while closed
xm4 bottom gate sense vss sg13_lv_nmos w=1u l=0.13u

* boosted charge onto the gate
xm8 gate ctrl top top sg13_lv_pmos w=1u l=0.13u
* hold xm8 off while open
xm5 ctrl gate top top sg13_lv_pmos w=0.5u l=0.13u
* start xm8, then keep its gate one VDD below the top plate
xm6 ctrl ctlr bottom vss sg13_lv_nmos w=0.5u l=0.13u
xm9 ctrl gate bottom vss sg13_lv_nmos w=0.5u l=0.13u

* gate discharge, cascoded to keep the pulldown within VDD
xm7 gate vdd mid vss sg13_lv_nmos w=3u l=0.13u
xm10 mid ctlb vss vss sg13_lv_nmos w=3u l=0.13u
.ends resonator_switch

* one side of one path
.subckt resonator_branch in vg out refd refu vcm f fb s sb a0 a1 dp dpb dn dnb z zb vdd vss
* sampling and feedback capacitors, 5 units of 100 fF each
xcs1 a bs cap_cmim w=8.1u l=8.1u
xcs2 a bs cap_cmim w=8.1u l=8.1u
xcs3 a bs cap_cmim w=8.1u l=8.1u
xcs4 a bs cap_cmim w=8.1u l=8.1u
xcs5 a bs cap_cmim w=8.1u l=8.1u
xcd1 a bd cap_cmim w=8.1u l=8.1u
xcd2 a bd cap_cmim w=8.1u l=8.1u
xcd3 a bd cap_cmim w=8.1u l=8.1u
xcd4 a bd cap_cmim w=8.1u l=8.1u
xcd5 a bd cap_cmim w=8.1u l=8.1u
* loss capacitor, 10 fF sets d together with Cpa
xcl a l cap_cmim w=2.55u l=2.55u

* estimate: top-plate and TopMetal1 wiring on node A
ca a vss 3f
* estimate: bottom-plate parasitics, 2 % of each capacitor
cbs bs vss 10f
cbd bd vss 10f
cl l vss 0.2f

* node A switches
xa0 a out a0 vdd vss resonator_switch
xa1 a vg a1 vdd vss resonator_switch

* feedback, 2 kohm each at slow, 1 kohm for the path
xfs bs out f fb vdd vss resonator_gate wn=7u wp=7u
xfd bd out f fb vdd vss resonator_gate wn=7u wp=7u
xfl l out f fb vdd vss resonator_gate wn=1u wp=1u

* input sample, 5 kohm at slow, 10 time constants in a sample
xss bs in s sb vdd vss resonator_gate wn=3u wp=3u
* empty Cl before it enters F
xsl l out s sb vdd vss resonator_gate wn=1u wp=1u

* DAC, VCM before the decision
xz bd vcm z zb vdd vss resonator_gate wn=4u wp=4u
xdp bd refd dp dpb vdd vss resonator_gate wn=7u wp=7u
xdn bd refu dn dnb vdd vss resonator_gate wn=7u wp=7u
.ends resonator_branch

.subckt resonator inp inn vgp vgn outp outn refp refn vcm
+ f0 f0b s0 s0b a00 a01 dp0 dp0b dn0 dn0b z0 z0b
+ f1 f1b s1 s1b a10 a11 dp1 dp1b dn1 dn1b z1 z1b
+ f2 f2b s2 s2b a20 a21 dp2 dp2b dn2 dn2b z2 z2b
+ rst rstb vdd vss
* paths, input crossed, DAC crossed on the n side
xp0 inn vgp outp refp refn vcm f0 f0b s0 s0b a00 a01 dp0 dp0b dn0 dn0b z0 z0b vdd vss resonator_branch
xn0 inp vgn outn refn refp vcm f0 f0b s0 s0b a00 a01 dp0 dp0b dn0 dn0b z0 z0b vdd vss resonator_branch
xp1 inn vgp outp refp refn vcm f1 f1b s1 s1b a10 a11 dp1 dp1b dn1 dn1b z1 z1b vdd vss resonator_branch
xn1 inp vgn outn refn refp vcm f1 f1b s1 s1b a10 a11 dp1 dp1b dn1 dn1b z1 z1b vdd vss resonator_branch
xp2 inn vgp outp refp refn vcm f2 f2b s2 s2b a20 a21 dp2 dp2b dn2 dn2b z2 z2b vdd vss resonator_branch
xn2 inp vgn outn refn refp vcm f2 f2b s2 s2b a20 a21 dp2 dp2b dn2 dn2b z2 z2b vdd vss resonator_branch

* reset short across the outputs
xrst outp outn rst rstb vdd vss resonator_gate wn=4u wp=4u

* estimate: wiring
cwop outp vss 30f
cwon outn vss 30f
cwgp vgp vss 5f
cwgn vgn vss 5f
cwip inp vss 20f
cwin inn vss 20f
.ends resonator
