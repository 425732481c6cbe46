* Folded-cascode OTA

.subckt ota vgp vgn outp outn cmfb vbn vbp vbcn vbcp pd vdd vss

* input pair and tail
* L = 0.5 um keeps Vgs near 0.41 V at ss, -20 C (short channels sit higher); 100 uA each gives gm near 1.7 mS
xm1 foldp vgp tail vss sg13_lv_nmos w=40u l=0.5u ng=8
xm2 foldn vgn tail vss sg13_lv_nmos w=40u l=0.5u ng=8
* 200 uA, 20 times the bias diode; wide for a low Vds, 4 um fingers like the vbp reference finger that sets the top and replica currents
xmt tail vbn vss vss sg13_lv_nmos w=160u l=2u ng=40

* top current sources
* 160 uA each, 32 fingers of 15 um, eight times the vbp diode; wide for a low Vsd
xmp1 foldp vbp vdd vdd sg13_lv_pmos w=480u l=0.5u ng=32
xmp2 foldn vbp vdd vdd sg13_lv_pmos w=480u l=0.5u ng=32

* PMOS cascodes
* 60 uA each; weak inversion and 0.5 um for gain, short enough to keep the fold node pole high
xmpc1 outp vbcp foldp vdd sg13_lv_pmos w=120u l=0.5u ng=12
xmpc2 outn vbcp foldn vdd sg13_lv_pmos w=120u l=0.5u ng=12

* NMOS cascodes
* 60 uA each, 12 fingers of the replica cascode
xmnc1 outp vbcn sinkp vss sg13_lv_nmos w=36u l=1u ng=12
xmnc2 outn vbcn sinkn vss sg13_lv_nmos w=36u l=1u ng=12

* bottom current sources, common-mode control
* 60 uA each, 12 fingers of the 2 um vbcm replica at the vbn current density
xmn1 sinkp cmfb vss vss sg13_lv_nmos w=24u l=1u ng=12
xmn2 sinkn cmfb vss vss sg13_lv_nmos w=24u l=1u ng=12
.ends ota
