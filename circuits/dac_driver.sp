* DAC select driver

* inverter
.subckt dac_driver_inv y a vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends dac_driver_inv

* select latch and break-before-make outputs of one path
.subckt dac_driver_path q qb valid s dp dpb dn dnb z zb vdd vss
* set latch: selb = not (s and (valid and q or sel)), cleared while s is low
xpn1 dpbi s x1 vss sg13_lv_nmos w=0.5u l=0.13u
xpn2 x1 valid x2 vss sg13_lv_nmos w=0.5u l=0.13u
xpn3 x2 q vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn4 x1 dpi vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp1 dpbi s vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpp2 y1 valid vdd vdd sg13_lv_pmos w=1u l=0.13u
xpp3 y1 q vdd vdd sg13_lv_pmos w=1u l=0.13u
xpp4 dpbi dpi y1 vdd sg13_lv_pmos w=1u l=0.13u
xpi dpi dpbi vdd vss dac_driver_inv

xnn1 dnbi s w1 vss sg13_lv_nmos w=0.5u l=0.13u
xnn2 w1 valid w2 vss sg13_lv_nmos w=0.5u l=0.13u
xnn3 w2 qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnn4 w1 dni vss vss sg13_lv_nmos w=0.5u l=0.13u
xnp1 dnbi s vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnp2 v1 valid vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp3 v1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp4 dnbi dni v1 vdd sg13_lv_pmos w=1u l=0.13u
xni dni dnbi vdd vss dac_driver_inv

* VCM select while s is high and undecided
xzn1 zbi s u1 vss sg13_lv_nmos w=1u l=0.13u
xzn2 u1 dpbi u2 vss sg13_lv_nmos w=1u l=0.13u
xzn3 u2 dnbi vss vss sg13_lv_nmos w=1u l=0.13u
xzp1 zbi s vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xzp2 zbi dpbi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xzp3 zbi dnbi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* drivers for four gates of 4 um, about 60 fF a line
xz z zbi vdd vss dac_driver_inv wn=2u wp=4u
xzb zb z vdd vss dac_driver_inv wn=2u wp=4u

* Gate each select with z, so that Bd leaves VCM before it reaches a reference.
xdpn1 dpo dpbi vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpn2 dpo z vss vss sg13_lv_nmos w=0.5u l=0.13u
xdpp1 t1 dpbi vdd vdd sg13_lv_pmos w=1u l=0.13u
xdpp2 dpo z t1 vdd sg13_lv_pmos w=1u l=0.13u
xdpb dpb dpo vdd vss dac_driver_inv wn=1u wp=2u
xdp dp dpb vdd vss dac_driver_inv wn=3u wp=6u

xdnn1 dno dnbi vss vss sg13_lv_nmos w=0.5u l=0.13u
xdnn2 dno z vss vss sg13_lv_nmos w=0.5u l=0.13u
xdnp1 t2 dnbi vdd vdd sg13_lv_pmos w=1u l=0.13u
xdnp2 dno z t2 vdd sg13_lv_pmos w=1u l=0.13u
xdnb dnb dno vdd vss dac_driver_inv wn=1u wp=2u
xdn dn dnb vdd vss dac_driver_inv wn=3u wp=6u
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
