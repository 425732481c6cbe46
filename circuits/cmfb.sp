* Switched-capacitor common-mode feedback

.subckt cmfb outp outn cmfb vocm vbcm c1 c1b c2 c2b pd rst vdd vss

* preset control, high in power-down and reset
xnrp1 nrmid pd vdd vdd sg13_lv_pmos w=2u l=0.13u
xnrp2 run rst nrmid vdd sg13_lv_pmos w=2u l=0.13u
xnrn1 run pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xnrn2 run rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xhdn hold run vss vss sg13_lv_nmos w=0.5u l=0.13u
xhdp hold run vdd vdd sg13_lv_pmos w=1u l=0.13u

* sense plate switches
* The sense capacitors reach the outputs through these gates, so that the preset can hold their plates at vocm without fighting the OTA.
* Four times the refresh gate, so that the sense path pole stays above 500 MHz at the slow corner.
xspn outp run spp vss sg13_lv_nmos w=2u l=0.3u
xspp outp hold spp vdd sg13_lv_pmos w=4u l=0.3u
xsnn outn run spn vss sg13_lv_nmos w=2u l=0.3u
xsnp outn hold spn vdd sg13_lv_pmos w=4u l=0.3u

* sense capacitors, 100 fF
xcsp spp cmfb cap_cmim w=8.165u l=8.165u
xcsn spn cmfb cap_cmim w=8.165u l=8.165u

* refresh capacitors, 25 fF
* each side has two, so one of them is across its sense capacitor in every sample
xcrap rap1 rap2 cap_cmim w=4.08u l=4.08u
xcrbp rbp1 rbp2 cap_cmim w=4.08u l=4.08u
xcran ran1 ran2 cap_cmim w=4.08u l=4.08u
xcrbn rbn1 rbn2 cap_cmim w=4.08u l=4.08u

* refresh switches
* cmfb and vbcm sit 0.3 to 0.43 V above ground, where the PMOS half of a gate
* never conducts, so the switches on that side are NMOS alone.

* bank a: across in c1, charged in c2
xta1 rap1 spp c1 c1b vdd vss cmfb_tgate
xta2 rap2 c1 cmfb vss sg13_lv_nmos w=0.5u l=0.3u
xta3 rap1 vocm c2 c2b vdd vss cmfb_tgate
xta4 rap2 c2 vbcm vss sg13_lv_nmos w=0.5u l=0.3u
xta5 ran1 spn c1 c1b vdd vss cmfb_tgate
xta6 ran2 c1 cmfb vss sg13_lv_nmos w=0.5u l=0.3u
xta7 ran1 vocm c2 c2b vdd vss cmfb_tgate
xta8 ran2 c2 vbcm vss sg13_lv_nmos w=0.5u l=0.3u

* bank b: across in c2, charged in c1
xtb1 rbp1 spp c2 c2b vdd vss cmfb_tgate
xtb2 rbp2 c2 cmfb vss sg13_lv_nmos w=0.5u l=0.3u
xtb3 rbp1 vocm c1 c1b vdd vss cmfb_tgate
xtb4 rbp2 c1 vbcm vss sg13_lv_nmos w=0.5u l=0.3u
xtb5 rbn1 spn c2 c2b vdd vss cmfb_tgate
xtb6 rbn2 c2 cmfb vss sg13_lv_nmos w=0.5u l=0.3u
xtb7 rbn1 vocm c1 c1b vdd vss cmfb_tgate
xtb8 rbn2 c1 vbcm vss sg13_lv_nmos w=0.5u l=0.3u

* preset
* Through reset the sense capacitors are held at vocm - vbcm and cmfb at vbcm, the running values. The bias settles within about 0.4 us of PD release at slow, well before RST falls 0.79 us after it.
xtp1 spp vocm hold run vdd vss cmfb_tgate
xtp2 spn vocm hold run vdd vss cmfb_tgate
xtp3 cmfb hold vbcm vss sg13_lv_nmos w=0.5u l=0.3u
.ends cmfb

* transmission gate
* L = 0.3 um lowers the threshold so that the pair conducts at mid-rail at ss, 1.08 V, -20 C.
* Wider than 25 fF alone needs, so that a refresh still completes in 24 ns with a node near either rail.
.subckt cmfb_tgate a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=0.5u l=0.3u
xp a onb b vdd sg13_lv_pmos w=1u l=0.3u
.ends cmfb_tgate
