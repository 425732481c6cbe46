* Folded-cascode OTA

.subckt ota vgp vgn outp outn cmfb vbn vbp vbcn vbcp pd vdd vss

* input pair and tail
* L = 0.5 um keeps Vgs near 0.41 V at ss, -20 C (short channels sit higher); 100 uA each gives gm near 1.7 mS
* 10 um fingers, since nothing mirrors the pair. The wider finger lowers Vgs, which leaves the tail more Vds.
xm1 foldp vgp tail vss sg13_lv_nmos w=40u l=0.5u ng=4
xm2 foldn vgn tail vss sg13_lv_nmos w=40u l=0.5u ng=4
* 200 uA, 20 times the bias diode; wide for a low Vds
* 4 um fingers as in the vbn diode. The model's current per um rises with finger width (twice as much at 40 um).
xmt tail vbn vss vss sg13_lv_nmos w=160u l=2u ng=40

* top current sources
* 160 uA each, eight times the vbp diode; wide for a low Vsd
* 15 um fingers as in the vbp diode. The PMOS model's current per um falls steeply above 15 um (20 times less at 30 um).
xmp1 foldp vbp vdd vdd sg13_lv_pmos w=480u l=0.5u ng=32
xmp2 foldn vbp vdd vdd sg13_lv_pmos w=480u l=0.5u ng=32

* PMOS cascodes
* 60 uA each; weak inversion and 0.5 um for gain, short enough to keep the fold node pole high
* 15 um fingers, the widest before that fall. Vsg rises by about 1 mV against the 10 um vbcp replica fingers.
xmpc1 outp vbcp foldp vdd sg13_lv_pmos w=120u l=0.5u ng=8
xmpc2 outn vbcp foldn vdd sg13_lv_pmos w=120u l=0.5u ng=8

* NMOS cascodes
* 60 uA each, 12 fingers of the replica cascode
* 3 um fingers as in the replica. At 4.5 um the lower Vgs takes 5 to 8 mV of the 7 to 10 mV Vds margin at the hot crossings.
xmnc1 outp vbcn sinkp vss sg13_lv_nmos w=36u l=1u ng=12
xmnc2 outn vbcn sinkn vss sg13_lv_nmos w=36u l=1u ng=12

* bottom current sources, common-mode control
* 60 uA each, 12 fingers of the 2 um vbcm replica at the vbn current density
* 2 um fingers as in the replica. A Vgs offset against it moves the output common mode (20 mV down at ss with 6 um).
xmn1 sinkp cmfb vss vss sg13_lv_nmos w=24u l=1u ng=12
xmn2 sinkn cmfb vss vss sg13_lv_nmos w=24u l=1u ng=12
.ends ota
