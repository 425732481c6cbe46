* Switched-capacitor common-mode feedback

.subckt cmfb outp outn cmfb vocm vbcm c1 c1b c2 c2b pd rst vdd vss

* power-down inverter
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* sense capacitors, 100 fF
xcsp outp cmfb cap_cmim w=8.165u l=8.165u
xcsn outn cmfb cap_cmim w=8.165u l=8.165u

* refresh capacitors, 25 fF
* each side has two, so one of them is across its sense capacitor in every sample
xcrap rap1 rap2 cap_cmim w=4.08u l=4.08u
xcrbp rbp1 rbp2 cap_cmim w=4.08u l=4.08u
xcran ran1 ran2 cap_cmim w=4.08u l=4.08u
xcrbn rbn1 rbn2 cap_cmim w=4.08u l=4.08u

* refresh switches, bank a: across in c1, charged in c2
xta1 rap1 outp c1 c1b vdd vss cmfb_tgate
xta2 rap2 cmfb c1 c1b vdd vss cmfb_tgate
xta3 rap1 vocm c2 c2b vdd vss cmfb_tgate
xta4 rap2 vbcm c2 c2b vdd vss cmfb_tgate
xta5 ran1 outn c1 c1b vdd vss cmfb_tgate
xta6 ran2 cmfb c1 c1b vdd vss cmfb_tgate
xta7 ran1 vocm c2 c2b vdd vss cmfb_tgate
xta8 ran2 vbcm c2 c2b vdd vss cmfb_tgate

* refresh switches, bank b: across in c2, charged in c1
xtb1 rbp1 outp c2 c2b vdd vss cmfb_tgate
xtb2 rbp2 cmfb c2 c2b vdd vss cmfb_tgate
xtb3 rbp1 vocm c1 c1b vdd vss cmfb_tgate
xtb4 rbp2 vbcm c1 c1b vdd vss cmfb_tgate
xtb5 rbn1 outn c2 c2b vdd vss cmfb_tgate
xtb6 rbn2 cmfb c2 c2b vdd vss cmfb_tgate
xtb7 rbn1 vocm c1 c1b vdd vss cmfb_tgate
xtb8 rbn2 vbcm c1 c1b vdd vss cmfb_tgate

* power-down preset
* The sense capacitors are held across vocm and vbcm, which the bias block clamps low in power-down.
* rst needs no switch of its own, because the refreshes keep running through reset and each leaves 0.8 of the error.
xtp1 outp vocm pd pdb vdd vss cmfb_tgate
xtp2 outn vocm pd pdb vdd vss cmfb_tgate
xtp3 cmfb vbcm pd pdb vdd vss cmfb_tgate

.ends cmfb

* transmission gate
* L = 0.3 um lowers the threshold so that the pair conducts at mid-rail at ss, 1.08 V, -20 C.
* Wider than 25 fF alone needs, so that a refresh still completes in 24 ns with a node near either rail.
.subckt cmfb_tgate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=0.5u l=0.3u
xp a onb b vdd sg13_lv_pmos w=1u l=0.3u
.ends cmfb_tgate
