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
* Clear is the complement of the B-side phase of the same path, which falls with
* or after on and rises 0.2 to 0.4 ns after on has fallen, so the bottom plate is
* grounded only while the switch is open.
.subckt resonator_switch a sense on clear vdd vss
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
xm3 bottom clear vss vss sg13_lv_nmos w=1u l=0.13u
* bottom plate to the sense side while closed
xm4 bottom gate sense vss sg13_lv_nmos w=1u l=0.13u

* boosted charge onto the gate, weak so that xm7 wins at turn-off
xm8 gate ctrl top top sg13_lv_pmos w=0.5u l=0.13u
* Run this inverter from the capacitor, so that ctrl sits at the top plate while
* open and at the bottom plate while closed. Keep xm5 weak so that xm9 wins once
* xm7 has lifted the gate.
xm5 ctrl gate top top sg13_lv_pmos w=0.3u l=0.13u
xm9 ctrl gate bottom vss sg13_lv_nmos w=1u l=0.13u

* Discharge the gate into the phase line itself. With its gate at VDD this
* device is off while the line is high and the gate boosted, and at turn-on it
* lifts the gate to VDD - Vth ahead of xm8. It conducts only once the line is a
* threshold below VDD, so its drain-source voltage peaks near the channel
* voltage plus Vth at turn-off. The width keeps that peak short.
xm7 gate vdd on vss sg13_lv_nmos w=8u l=0.13u

* estimated wiring, 1 fF a node
cw_ctrl ctrl vss 1f
cw_top top vss 1f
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
* loss capacitor, 8 fF: with Cpa near 4.2 fF and 1/Adc near 0.002 it puts d near 0.006
xcl a l cap_cmim w=2.26u l=2.26u

* estimate: top-plate and TopMetal1 wiring on node A
ca a vss 3f
* estimate: bottom-plate parasitics, 2 % of each capacitor
cbs bs vss 10f
cbd bd vss 10f
cl l vss 0.2f

* node A switches, bottom plates cleared by the B-side phase of the same role
xa0 a out a0 sb vdd vss resonator_switch
xa1 a vg a1 fb vdd vss resonator_switch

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
