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
* Clear is the complement of the B-side phase of the same path. It rises 0.2 to
* 0.4 ns after the A phase has fallen, so the bottom plate is grounded only
* while the switch is open.
.subckt resonator_switch a sense drive clear vdd vss
* main switch, 300 to 350 ohm at slow with 0.9 VDD boost
xs a gate sense vss sg13_lv_nmos w=4u l=0.13u ng=2

* boost capacitor, 0.5 pF against about 45 fF on the gate side
xcb top bottom cap_cmim w=18.2u l=18.2u

* recharge to VDD while open, off once the gate is boosted
xm1 top gate vdd top sg13_lv_pmos w=1u l=0.13u
* bottom plate to ground while open
xm3 bottom clear vss vss sg13_lv_nmos w=1u l=0.13u
* bottom plate to the sense side while closed
xm4 bottom gate sense vss sg13_lv_nmos w=1u l=0.13u

* boosted charge onto the gate, closed 0.7 to 1.3 ns after the A phase, small
* enough that xm6 wins at turn-off
xm8 gate ctrl top top sg13_lv_pmos w=0.8u l=0.13u
* Run this inverter from the capacitor, so that ctrl sits at the top plate while
* open and at the bottom plate while closed. Keep xm5 weak so that xm2 and xm9
* win at turn-on.
xm5 ctrl gate top top sg13_lv_pmos w=0.3u l=0.13u
xm9 ctrl gate bottom vss sg13_lv_nmos w=1u l=0.13u
* start the turn-on from the drive node, in parallel with xm9 while closed; the
* lift through xm6 and xm7 alone is two thresholds short at slow
xm2 ctrl drive bottom vss sg13_lv_nmos w=1u l=0.13u

* Discharge the gate to the drive node through two stacked devices. With its
* gate on the top plate xm6 follows the gate a threshold down, so it takes only
* about Vth while the gate is boosted. xm7 has its gate at VDD and is off while
* the drive node sits at VDD. At turn-off it holds the drive node near a
* threshold below VDD while the stack node is still high, and it lifts the
* gate to VDD - Vth at turn-on. 6 um each opens the switch 0.1 to 0.16 ns after
* the A phase.
xm6 gate top stack vss sg13_lv_nmos w=6u l=0.13u
xm7 stack vdd drive vss sg13_lv_nmos w=6u l=0.13u
.ends resonator_switch

* drive of the two switches of one A phase, p and n side
* The drive node rises only once clear has fallen, so the bottom plate is
* released before the gates are lifted. It falls one inverter after the A
* phase, and the gate charge goes to ground, not into the phase line.
.subckt resonator_drive on clear drive vdd vss
* local complement of the A phase, skewed so that onb rises early at turn-off
xin onb on vss vss sg13_lv_nmos w=1u l=0.13u
xip onb on vdd vdd sg13_lv_pmos w=6u l=0.13u

* NOR of onb and clear, lifting both gates through xm7 in about 0.2 ns
xpo up onb vdd vdd sg13_lv_pmos w=5u l=0.13u
xpc drive clear up vdd sg13_lv_pmos w=5u l=0.13u
* Lower device of the gate discharge, below xm7 of each switch. Against 12 um
* of xm7 it keeps the drive node near 0.25 V at slow while the stacks are high.
xm10 drive onb vss vss sg13_lv_nmos w=4u l=0.13u
.ends resonator_drive

* one side of one path
.subckt resonator_branch in vg out refd refu vcm f fb s sb drive0 drive1 dp dpb dn dnb z zb vdd vss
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
* Wire the loss capacitor to out. Its far plate is on out in both the sample and
* the feedback role, and node A floats in hold, so switches there change nothing.
* 14.6 fF: extracted, 20.7 fF gave d = 0.0101 at typical and 16.1 fF gave
* d = 0.0056 at typical but 0.0097 at slow, so 1.5 fF less centres the corners
xcl a out cap_cmim w=3.07u l=3.07u

* node A switches, bottom plates cleared by the B-side phase of the same role
xa0 a out drive0 sb vdd vss resonator_switch
xa1 a vg drive1 fb vdd vss resonator_switch

* feedback, 2 kohm each at slow, 1 kohm for the path
xfs bs out f fb vdd vss resonator_gate wn=7u wp=7u
xfd bd out f fb vdd vss resonator_gate wn=7u wp=7u

* input sample, 2 kohm at slow; out charges this path through node A, so a slow plate here is loss
xss bs in s sb vdd vss resonator_gate wn=7u wp=7u

* DAC, VCM before the decision as fast as the input sample
xz bd vcm z zb vdd vss resonator_gate wn=7u wp=7u
xdp bd refd dp dpb vdd vss resonator_gate wn=7u wp=7u
xdn bd refu dn dnb vdd vss resonator_gate wn=7u wp=7u
.ends resonator_branch

.subckt resonator inp inn vgp vgn outp outn refp refn vcm
+ f0 f0b s0 s0b a00 a01 dp0 dp0b dn0 dn0b z0 z0b
+ f1 f1b s1 s1b a10 a11 dp1 dp1b dn1 dn1b z1 z1b
+ f2 f2b s2 s2b a20 a21 dp2 dp2b dn2 dn2b z2 z2b
+ rst rstb vdd vss
* A-phase drives, shared by the p and n side of a path
xd00 a00 s0b drive00 vdd vss resonator_drive
xd01 a01 f0b drive01 vdd vss resonator_drive
xd10 a10 s1b drive10 vdd vss resonator_drive
xd11 a11 f1b drive11 vdd vss resonator_drive
xd20 a20 s2b drive20 vdd vss resonator_drive
xd21 a21 f2b drive21 vdd vss resonator_drive

* paths, input crossed, DAC crossed on the n side
xp0 inn vgp outp refp refn vcm f0 f0b s0 s0b drive00 drive01 dp0 dp0b dn0 dn0b z0 z0b vdd vss resonator_branch
xn0 inp vgn outn refn refp vcm f0 f0b s0 s0b drive00 drive01 dp0 dp0b dn0 dn0b z0 z0b vdd vss resonator_branch
xp1 inn vgp outp refp refn vcm f1 f1b s1 s1b drive10 drive11 dp1 dp1b dn1 dn1b z1 z1b vdd vss resonator_branch
xn1 inp vgn outn refn refp vcm f1 f1b s1 s1b drive10 drive11 dp1 dp1b dn1 dn1b z1 z1b vdd vss resonator_branch
xp2 inn vgp outp refp refn vcm f2 f2b s2 s2b drive20 drive21 dp2 dp2b dn2 dn2b z2 z2b vdd vss resonator_branch
xn2 inp vgn outn refn refp vcm f2 f2b s2 s2b drive20 drive21 dp2 dp2b dn2 dn2b z2 z2b vdd vss resonator_branch

* reset short across the outputs
xrst outp outn rst rstb vdd vss resonator_gate wn=4u wp=4u
.ends resonator
