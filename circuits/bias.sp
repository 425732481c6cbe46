* Bias generator

.subckt bias ibias pd vbn vbp vbcn vbcp vbcm vocm idelay vdd vss

* power-down inverter
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* input diode
* the series switch stops the bench current in power-down instead of sinking it into the clamp
xsw ibias pdb vbn vss sg13_lv_nmos w=4u l=0.13u
* 10 uA, 1/20 of the OTA tail
xmref vbn vbn vss vss sg13_lv_nmos w=4u l=1u

* NMOS mirrors
* 5 uA for the vbp diode
xmnp vbp vbn vss vss sg13_lv_nmos w=2u l=1u
* 2.5 uA for the vbcp diode
xmncp vbcp vbn vss vss sg13_lv_nmos w=1u l=1u

* PMOS diode
* 5 uA, 1/32 of each OTA top source
xmpref vbp vbp vdd vdd sg13_lv_pmos w=15u l=0.5u

* PMOS mirrors
* 2.5 uA for the vbcn diode, 5 uA each for the vbcm replica and idelay
xmpcn vbcn vbp vdd vdd sg13_lv_pmos w=7.5u l=0.5u
xmpcm vbcm vbp vdd vdd sg13_lv_pmos w=15u l=0.5u
xmpdl idelay vbp vdd vdd sg13_lv_pmos w=15u l=0.5u

* cascode gate diodes
* long channels put each gate about 0.15 V beyond the cascode's own Vgs
xmcn vbcn vbcn vss vss sg13_lv_nmos w=0.8u l=4u
xmcp vbcp vbcp vdd vdd sg13_lv_pmos w=2u l=3u

* common-mode gate replica
* 1/12 of an OTA bottom source and its cascode, so vbcm is the gate voltage that carries 60 uA there
xmrc vbcm vbcn rmid vss sg13_lv_nmos w=3u l=1u
xmrs rmid vbcm vss vss sg13_lv_nmos w=2u l=1.5u

* delay reference
xmdl idelay idelay vss vss sg13_lv_nmos w=1u l=1u

* output common-mode divider
* 37:35 puts VOCM at 0.514 VDD, a little above VCM for the tail; 6 uA at 1.2 V
xsvo vtop pd vdd vdd sg13_lv_pmos w=4u l=0.13u
xrvo1 vtop vocm vss rhigh w=0.5u l=35u
xrvo2 vocm vss vss rhigh w=0.5u l=37u

* decoupling
xcbn vbn vss cap_cmim w=20u l=20u
xcbp vdd vbp cap_cmim w=20u l=20u
xcbcn vbcn vss cap_cmim w=20u l=20u
xcbcp vdd vbcp cap_cmim w=20u l=20u
xcbcm vbcm vss cap_cmim w=20u l=20u
xcvo vocm vss cap_cmim w=30u l=30u

* power-down clamps
xcln vbn pd vss vss sg13_lv_nmos w=1u l=0.13u
xclcn vbcn pd vss vss sg13_lv_nmos w=1u l=0.13u
xclcm vbcm pd vss vss sg13_lv_nmos w=1u l=0.13u
xcldl idelay pd vss vss sg13_lv_nmos w=1u l=0.13u
xclp vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
xclcp vbcp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends bias
