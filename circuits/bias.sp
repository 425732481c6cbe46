* Bias generator

.subckt bias ibias pd vbn vbp vbcn vbcp vbcm vocm idelay vdd vss

* power-down inverter
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* input diode
* the series switch stops the bench current in power-down instead of sinking it into the clamp
xsw ibias pdb vbn vss sg13_lv_nmos w=4u l=0.13u
* 10 uA, 1/20 of the OTA tail in the same 4 um fingers
xmref vbn vbn vss vss sg13_lv_nmos w=8u l=2u ng=2

* NMOS mirrors
* 20 uA for the vbp diode, four OTA tail fingers; vbp carries about 5 pF of OTA top-source gates and must settle early in reset
* The cascode copies an input device at the input common mode, so this finger sits at the tail's Vds and the top sources track the tail.
xmnp nmid vbn vss vss sg13_lv_nmos w=16u l=2u ng=4
xmncas vbp vocm nmid vss sg13_lv_nmos w=8u l=0.5u ng=4
* 5 uA for the vbcp diode, which carries about 1 pF of OTA cascode gates
xmncp vbcp vbn vss vss sg13_lv_nmos w=4u l=2u ng=2

* PMOS diode, cascoded
* 20 uA, four fingers of an OTA top source; the cascode at vbcp gives it the OTA's Vsd, so the top currents match
xmpref pref vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
* the OTA cascode's current density
xmpcref vbp vbcp pref vdd sg13_lv_pmos w=40u l=0.5u ng=4

* PMOS mirrors
* 5 uA for the vbcn diode, which carries about 0.8 pF of OTA cascode gates; 5 uA each for the vbcm replica and idelay, cascoded like the diode
xmpcn vbcn vbp vdd vdd sg13_lv_pmos w=15u l=0.5u ng=2
xmpcm pcm vbp vdd vdd sg13_lv_pmos w=15u l=0.5u
xmpccm vbcm vbcp pcm vdd sg13_lv_pmos w=10u l=0.5u
xmpdl pdl vbp vdd vdd sg13_lv_pmos w=15u l=0.5u
xmpcdl idelay vbcp pdl vdd sg13_lv_pmos w=10u l=0.5u

* cascode gate diodes
* the long channel puts vbcn about 0.15 V beyond the cascode's own Vgs
xmcn vbcn vbcn vss vss sg13_lv_nmos w=1.6u l=4u ng=2
* A short channel at ten times the cascode's current density tracks the cascode
* over temperature and holds the top sources 15 to 35 mV above saturation. The
* long-channel diode let them take 200 mV at 85 C and starved the cascode at 1.08 V.
xmcp vbcp vbcp vdd vdd sg13_lv_pmos w=1u l=0.5u

* common-mode gate replica
* one OTA top finger into one bottom finger and its cascode, so vbcm is the cmfb level that balances the OTA
xmrc vbcm vbcn rmid vss sg13_lv_nmos w=3u l=1u
xmrs rmid vbcm vss vss sg13_lv_nmos w=2u l=1u

* delay reference
xmdl idelay idelay vss vss sg13_lv_nmos w=1u l=1u

* output common-mode divider
* Two equal PMOS diodes, each in its own well with bulk on source, halve the
* supply. A rhigh divider would run outside its model's voltage
* range (vmax warnings at every operating point). About 5 uA at 1.2 V.
xsvo vtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u
xdvu vocm vocm vtop vtop sg13_lv_pmos w=10u l=4u
xdvl vss vss vocm vocm sg13_lv_pmos w=10u l=4u

* decoupling
* The cascode and divider lines are kept small, because they must settle early in reset from 5 uA and the divider's 50 kohm.
xcbn vbn vss cap_cmim w=20u l=20u
xcbp vdd vbp cap_cmim w=20u l=20u
xcbcn vbcn vss cap_cmim w=10u l=10u
xcbcp vdd vbcp cap_cmim w=10u l=10u
xcbcm vbcm vss cap_cmim w=20u l=20u
xcvo vocm vss cap_cmim w=15u l=15u

* power-down clamps
xcln vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
xclcn vbcn pd vss vss sg13_lv_nmos w=1u l=0.13u
xclcm vbcm pd vss vss sg13_lv_nmos w=1u l=0.13u
xcldl idelay pd vss vss sg13_lv_nmos w=1u l=0.13u
xclp vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xclcp vbcp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

* estimated wiring, 1 fF a node
cw_nmid nmid vss 1f
cw_pcm pcm vss 1f
cw_pdb pdb vss 1f
cw_pdl pdl vss 1f
cw_pref pref vss 1f
cw_rmid rmid vss 1f
cw_vtop vtop vss 1f
.ends bias
