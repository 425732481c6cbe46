* Multiphase clock generator

.subckt clockgen clk pd rst idelay f0 f0b s0 s0b a00 a01 f1 f1b s1 s1b a10 a11
+ f2 f2b s2 s2b a20 a21 strobe c1 c1b c2 c2b vdd vss

* take pd only while clk is low, so the gated clock starts on a whole rising edge
xckn  clkn clk vdd vss cg_inv_x2
xpdn  held clkn pd vss sg13_lv_nmos w=0.3u l=0.13u
xpdp  held clk pd vdd sg13_lv_pmos w=0.6u l=0.13u
xrun  run held vdd vss cg_inv
xpdk  held run vdd vss cg_keep
xgate clkg clkn held vdd vss cg_nor2_clock

* split into true and complement with matched delay
xe1   ce1 clkg vdd vss cg_inv_x2
xe2   ce ce1 vdd vss cg_inv_x4
xeb1  ceb1 clkg vdd vss vdd vss cg_pass
xeb2  ceb ceb1 vdd vss cg_inv_x4

* Delayed clock; k4 and k3 clock the state inside the all-open gap. The delay
* comes from plate capacitors on short channels, so it follows the taps over
* temperature, where long channels fell behind them when hot.
xk1   k1 ce vdd vss cg_slow side=7u
xk2   k2 k1 vdd vss cg_slow side=7u
xk3   k3 k2 vdd vss cg_inv_x4
xk4   k4 k3 vdd vss cg_inv_x4

* later clock ends the window once the state has settled
xk5   k5 k4 vdd vss cg_slow side=3u
xk6   k6 k5 vdd vss cg_inv_x2
xk7   k7 k6 vdd vss cg_inv_x2

* window after either edge, from ce until k6 or k7 has followed it; ak0 falls on it directly
xwn   window_n k6 ce ceb vdd vss cg_tg_x2
xwp   window_n k7 ceb ce vdd vss cg_tg_x2
* held open while stopped, so every phase and c1, c2 stay low
xw    p0 window_n run vdd vss cg_nand2_x4

* shared timing taps
xd1   p1b p0 vdd vss cg_inv_x2
xd2   p2 p1b vdd vss cg_inv
* holds the F-path A ahead of the B switches
xd3   p3b p2 vdd vss cg_slow side=3u
xd4   p4 p3b vdd vss cg_inv
xba1  open_a1b p0 p2 vdd vss cg_nand2_x2
xbs   open_sb p0 p4 vdd vss cg_nand2_x4
xbf   open_fb p2 p4 vdd vss cg_nand2_x2

* mod-3 ring on both edges: 00, 10, 01; the illegal 11 goes to 01 and is the pd state
xra   ra rab line00 k4 k3 pd vdd vss cg_dflop
xrb   rb rbb ra k4 k3 pd vdd vss cg_dflop
xl00  line00 ra rb vdd vss cg_nor2_x2
xl10  line10 rab rb vdd vss cg_nor2_x2
xl01  line01 ra rbb vdd vss cg_nor2_x2

* path drivers: line00 is F of path 0 and S of path 1, line10 F of 2 and S of 0, line01 F of 1 and S of 2
xp0f  f0 f0b a01 line00 open_fb open_a1b vdd vss cg_fpath
xp0s  s0 s0b a00 line10 open_sb window_n vdd vss cg_spath
xp1f  f1 f1b a11 line01 open_fb open_a1b vdd vss cg_fpath
xp1s  s1 s1b a10 line00 open_sb window_n vdd vss cg_spath
xp2f  f2 f2b a21 line10 open_fb open_a1b vdd vss cg_fpath
xp2s  s2 s2b a20 line01 open_sb window_n vdd vss cg_spath

* CMFB phases follow the state clock; each waits for the other to fall
xc1   c1n k4 c2b vdd vss cg_nand2
xc1d  c1 c1n vdd vss cg_inv_x2
xc1b  c1b c1 vdd vss cg_inv_x2
xc2   c2n k3 c1b run vdd vss cg_nand3
xc2d  c2 c2n vdd vss cg_inv_x2
xc2b  c2b c2 vdd vss cg_inv_x2

* Precharge the ramp with the B switches, then discharge it through the idelay
* mirror. The strobe falls once the precharge has reset the trip, and the
* precharge device is kept weak so that this comes well after sk and fk.
xpre  ramp open_sb vdd vdd sg13_lv_pmos w=1u l=0.13u
* same size as the idelay reference, so it carries 5 uA; off while stopped, when the ramp is held precharged
xstv  ramp idelay starve vss sg13_lv_nmos w=1u l=1u
xsten starve run vss vss sg13_lv_nmos w=1u l=0.13u
* about 70 fF with junctions for 10 ns at 5 uA to mid-rail
xcr   ramp vss cap_cmim w=6.4u l=6.4u
* ordinary minimum-length inverter, no slow feedback node
xtrp  trip ramp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtrn  trip ramp vss vss sg13_lv_nmos w=0.3u l=0.13u

* Take rst only inside the window, so a strobe is never cut short or started late.
xrsn  rst_x p0 rst vss sg13_lv_nmos w=0.3u l=0.13u
xrsp  rst_x p1b rst vdd sg13_lv_pmos w=0.6u l=0.13u
xrsi  rst_nb rst_x vdd vss cg_inv
xrsk  rst_x rst_nb vdd vss cg_keep
xsn   strobe_n trip rst_nb vdd vss cg_nand2_x2
* tail and reset gates of the comparator, about 25 fF
xsdp  strobe strobe_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsdn  strobe strobe_n vss vss sg13_lv_nmos w=2u l=0.13u

* estimated wiring, 1 fF a node
cw_c1n c1n vss 1f
cw_c2n c2n vss 1f
cw_ce ce vss 1f
cw_ce1 ce1 vss 1f
cw_ceb ceb vss 1f
cw_ceb1 ceb1 vss 1f
cw_clkg clkg vss 1f
cw_clkn clkn vss 1f
cw_held held vss 1f
cw_k1 k1 vss 1f
cw_k2 k2 vss 1f
cw_k3 k3 vss 1f
cw_k4 k4 vss 1f
cw_k5 k5 vss 1f
cw_k6 k6 vss 1f
cw_k7 k7 vss 1f
cw_line00 line00 vss 1f
cw_line01 line01 vss 1f
cw_line10 line10 vss 1f
cw_open_a1b open_a1b vss 1f
cw_open_fb open_fb vss 1f
cw_open_sb open_sb vss 1f
cw_p0 p0 vss 1f
cw_p1b p1b vss 1f
cw_p2 p2 vss 1f
cw_p3b p3b vss 1f
cw_p4 p4 vss 1f
cw_ra ra vss 1f
cw_rab rab vss 1f
cw_ramp ramp vss 1f
cw_rb rb vss 1f
cw_rbb rbb vss 1f
cw_rst_nb rst_nb vss 1f
cw_rst_x rst_x vss 1f
cw_run run vss 1f
cw_starve starve vss 1f
cw_strobe_n strobe_n vss 1f
cw_trip trip vss 1f
cw_window_n window_n vss 1f
.ends clockgen

* F path: ak1 opens ahead of fk and closes ahead of it
.subckt cg_fpath f fb a1 line open_fb open_a1b vdd vss
xf   fn line open_fb vdd vss cg_nand2_x4
* 200 fF
xfp  f fn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xfn  f fn vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* fkb follows fk, so it rises well after ak1 has fallen
xbp  fb f vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xbn  fb f vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xa   a1n line open_a1b vdd vss cg_nand2_x4
xa1  a1 a1n vdd vss cg_drive_a

* estimated wiring, 1 fF a node
cw_a1n a1n vss 1f
cw_fn fn vss 1f
.ends cg_fpath

* S path: ak0 opens first and closes ahead of sk
.subckt cg_spath s sb a0 line open_sb open_a0b vdd vss
xs   sn line open_sb vdd vss cg_nand2_x2
* 60 fF
xsp  s sn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xsn  s sn vss vss sg13_lv_nmos w=3u l=0.13u
xbp  sb s vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xbn  sb s vss vss sg13_lv_nmos w=3u l=0.13u
xa   a0n line open_a0b vdd vss cg_nand2_x4
xa0  a0 a0n vdd vss cg_drive_a

* estimated wiring, 1 fF a node
cw_a0n a0n vss 1f
cw_sn sn vss 1f
.ends cg_spath

* ak driver: 100 fF of line and the two switch drives it serves
.subckt cg_drive_a y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
xn y a vss vss sg13_lv_nmos w=10u l=0.13u ng=4
.ends cg_drive_a

* double-edge flop; q is forced high while pd is high and the clock is stopped low
.subckt cg_dflop q qb d ck ckb pd vdd vss
* half that is held through the low phase
xhn xh ck d vss sg13_lv_nmos w=0.3u l=0.13u
xhp xh ckb d vdd sg13_lv_pmos w=0.6u l=0.13u
xhy yh xh pd vdd vss cg_nor2
xhk xh yh vdd vss cg_keep
* half that is held through the high phase; it is transparent while stopped, so it has no reset to fight
xln xl ckb d vss sg13_lv_nmos w=0.3u l=0.13u
xlp xl ck d vdd sg13_lv_pmos w=0.6u l=0.13u
xly yl xl vdd vss cg_inv
xlk xl yl vdd vss cg_keep
* select the held half
xmh qb yh ckb ck vdd vss cg_tg_x2
xml qb yl ck ckb vdd vss cg_tg_x2
xq  q qb vdd vss cg_inv_x4

* estimated wiring, 1 fF a node
cw_xh xh vss 1f
cw_xl xl vss 1f
cw_yh yh vss 1f
cw_yl yl vss 1f
.ends cg_dflop

* drives the four window gates
.subckt cg_tg_x2 y a g gb vdd vss
xn y g a vss sg13_lv_nmos w=0.6u l=0.13u
xp y gb a vdd sg13_lv_pmos w=1.2u l=0.13u
.ends cg_tg_x2

* always-on transmission gate, one inverter delay to match the true clock
.subckt cg_pass y a von voff vdd vss
xn y von a vss sg13_lv_nmos w=0.3u l=0.13u
xp y voff a vdd sg13_lv_pmos w=0.6u l=0.13u
.ends cg_pass

* delay stage, a small inverter into a plate capacitor of side squared times 1.5 fF/um2
.subckt cg_slow y a vdd vss side=5u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xc y vss cap_cmim w={side} l={side}
.ends cg_slow

.subckt cg_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends cg_inv

.subckt cg_inv_x4 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xn y a vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends cg_inv_x4

.subckt cg_inv_x2 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends cg_inv_x2

* weak keeper
.subckt cg_keep y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends cg_keep

.subckt cg_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u

* estimated wiring, 1 fF a node
cw_mid mid vss 1f
.ends cg_nand2

.subckt cg_nand2_x2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a mid vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1.2u l=0.13u

* estimated wiring, 1 fF a node
cw_mid mid vss 1f
.ends cg_nand2_x2

* drives path gates, the window taps and the ramp precharge
.subckt cg_nand2_x4 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xna y a mid vss sg13_lv_nmos w=2.4u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=2.4u l=0.13u

* estimated wiring, 1 fF a node
cw_mid mid vss 1f
.ends cg_nand2_x4

.subckt cg_nand3 y a b c vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a m1 vss sg13_lv_nmos w=1.8u l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w=1.8u l=0.13u
xnc m2 c vss vss sg13_lv_nmos w=1.8u l=0.13u

* estimated wiring, 1 fF a node
cw_m1 m1 vss 1f
cw_m2 m2 vss 1f
.ends cg_nand3

.subckt cg_nor2 y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u

* estimated wiring, 1 fF a node
cw_mid mid vss 1f
.ends cg_nor2

* clock gate; the PMOS width balances the rising against the falling CLK edge
* to within a few ps at every corner (half-period skew)
.subckt cg_nor2_clock y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=3.8u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=3.8u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.8u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.8u l=0.13u

* estimated wiring, 1 fF a node
cw_mid mid vss 1f
.ends cg_nor2_clock

* line decoder, drives four path gates
.subckt cg_nor2_x2 y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=3u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.8u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.8u l=0.13u

* estimated wiring, 1 fF a node
cw_mid mid vss 1f
.ends cg_nor2_x2
