* Multiphase clock generator

.subckt clockgen clk pd rst idelay f0 f0b s0 s0b a00 a01 f1 f1b s1 s1b a10 a11
+ f2 f2b s2 s2b a20 a21 strobe c1 c1b c2 c2b vdd vss

* release pd in two half-cycle latches, so the gated clock starts on a whole rising edge
xpdb  pdb pd vdd vss cg_inv
xs1   set1b clk pdb vdd vss cg_nand2
xq1   q1 set1b q1b vdd vss cg_nand2
xq1b  q1b pdb q1 vdd vss cg_nand2
xs2   set2 clk q1b vdd vss cg_nor2
xq2b  q2b set2 q2 vdd vss cg_nor2
xq2   q2 pd q2b vdd vss cg_nor2

* gate the clock, then split it into matched true and complement
xgate clkgb clk q2 vdd vss cg_nand2
xgbuf clkg clkgb vdd vss cg_inv
xe1   ce1 clkg vdd vss cg_inv
xe2   ce ce1 vdd vss cg_inv4
xeb1  ceb1 clkg vdd vss vdd vss cg_pass
xeb2  ceb ceb1 vdd vss cg_inv4

* late clock for the latches, so the state mux has switched before any latch opens
xl1   cl1 ce vdd vss cg_inv
xl2   cl2 cl1 vdd vss cg_inv
xl3   cl3 cl2 vdd vss cg_inv
xl4   cl cl3 vdd vss cg_inv4
xl5   clb cl vdd vss cg_inv4

* mod-3 ring on the rising edge: 00, 10, 01; the illegal 11 goes to 01
xnab  nab ringa ringb vdd vss cg_nor2
xma   ma mab nab clb cl vdd vss cg_latch
xmb   mb mbb ringa clb cl vdd vss cg_latch
xsa   ringa ringab ma cl clb pdb vdd vss cg_latchr
xsb   ringb ringbb mb cl clb pd vdd vss cg_latchs

* falling-edge state derived from the ring, one sample later
xla   la lab ringb cl clb vdd vss cg_latch
xlb   lb lbb nab cl clb vdd vss cg_latch

* decode both halves to one-hot sample index: x = 0, z = 1, y = 2 (mod 3)
xhx   hx ma mb vdd vss cg_nor2
xhy   hy mab mb vdd vss cg_nor2
xhz   hz mbb vdd vss cg_inv
xlx   lx la lb vdd vss cg_nor2
xly   ly lab lb vdd vss cg_nor2
xlz   lz lbb vdd vss cg_inv

* select the half on the early clock; both inputs are held while it switches
xmx   mux_x hx lx ce ceb vdd vss cg_mux2
xmy   mux_y hy ly ce ceb vdd vss cg_mux2
xmz   mux_z hz lz ce ceb vdd vss cg_mux2
xnx   mux_xb mux_x vdd vss cg_inv
xny   mux_yb mux_y vdd vss cg_inv
xnz   mux_zb mux_z vdd vss cg_inv

* run is set by the first late rising edge after release
xs3   set3b cl q2 vdd vss cg_nand2
xq3   run set3b runb vdd vss cg_nand2
xq3b  runb pdb run vdd vss cg_nand2

* one-hot lines, low until run
xgx   line_x mux_xb runb vdd vss cg_nor2
xgy   line_y mux_yb runb vdd vss cg_nor2
xgz   line_z mux_zb runb vdd vss cg_nor2

* tapped delay lines in 0.1 ns steps
xdx   line_x x1 x3 x5 x8 x9 vdd vss cg_taps
xdy   line_y y1 y3 y5 y8 y9 vdd vss cg_taps
xdz   line_z z1 z3 z5 z8 z9 vdd vss cg_taps

* path drivers: path 0 is F in x and S in z, path 1 F in y and S in x, path 2 F in z and S in y
xp0   x3 x5 x8 x9 line_z z5 z8 f0 f0b s0 s0b a00 a01 vdd vss cg_path
xp1   y3 y5 y8 y9 line_x x5 x8 f1 f1b s1 s1b a10 a11 vdd vss cg_path
xp2   z3 z5 z8 z9 line_y y5 y8 f2 f2b s2 s2b a20 a21 vdd vss cg_path

* edge timing of the two CLK halves, low until run
xgp   gate_p ceb runb vdd vss cg_nor2
xgn   gate_n ce runb vdd vss cg_nor2
xtp   gate_p p6 p6b p7 p13b vdd vss cg_window
xtn   gate_n n6 n6b n7 n13b vdd vss cg_window

* CMFB phases change inside the all-open gap
xc1   c1nb p6 p7 vdd vss cg_nand2
xc1d  c1 c1nb vdd vss cg_inv
xc1b  c1b c1 vdd vss cg_inv
xc2   c2nb n6 n7 vdd vss cg_nand2
xc2d  c2 c2nb vdd vss cg_inv
xc2b  c2b c2 vdd vss cg_inv

* strobe blanking and ramp precharge window after every edge
xwp   win_pb p6 p13b vdd vss cg_nand2
xwn   win_nb n6 n13b vdd vss cg_nand2
xwin  win win_pb win_nb vdd vss cg_nand2
xwinb winb win vdd vss cg_inv

* current-starved ramp: precharged in the window, then discharged by the idelay mirror
xpre  ramp winb vdd vdd sg13_lv_pmos w=1u l=0.13u
* same size as the idelay reference, so it carries 5 uA
xstv  ramp idelay vss vss sg13_lv_nmos w=1u l=1u
* 61 fF plus about 10 fF of junctions and gates for 11 ns at 5 uA to mid-rail
xcr   ramp vss cap_cmim w=6.4u l=6.4u
* long channels limit the crowbar current on the slow ramp
xtr1p trip1 ramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xtr1n trip1 ramp vss vss sg13_lv_nmos w=0.3u l=0.5u
xtr2  trip2 trip1 vdd vss cg_inv
xtr3  trip trip2 vdd vss cg_inv

* rst is taken in the window, so a strobe is never cut short or started late
xrstb rstb rst vdd vss cg_inv
xrl   rstl rstlb rst win winb vdd vss cg_latch
xsen  strobe_nb trip run rstb vdd vss cg_nand3
xsor  strobe_o strobe_nb win rstl vdd vss cg_nor3
xsd1  strobe_ob strobe_o vdd vss cg_inv
xsd2  strobe strobe_ob vdd vss cg_drive

.ends clockgen

* delay line with taps at 1, 3, 5, 8 and 9 units of 0.1 ns
.subckt cg_taps in t1 t3 t5 t8 t9 vdd vss
xd1 t1 in vdd vss cg_delay
xd2 t2 t1 vdd vss cg_delay
xd3 t3 t2 vdd vss cg_delay
xd4 t4 t3 vdd vss cg_delay
xd5 t5 t4 vdd vss cg_delay
xd6 t6 t5 vdd vss cg_delay
xd7 t7 t6 vdd vss cg_delay
xd8 t8 t7 vdd vss cg_delay
xd9 t9 t8 vdd vss cg_delay
.ends cg_taps

* edge timing line with taps at 6, 7 and 13 units
.subckt cg_window in t6 t6b t7 t13b vdd vss
xd1  t1 in vdd vss cg_delay
xd2  t2 t1 vdd vss cg_delay
xd3  t3 t2 vdd vss cg_delay
xd4  t4 t3 vdd vss cg_delay
xd5  t5 t4 vdd vss cg_delay
xd6  t6 t5 vdd vss cg_delay
xi6  t6b t6 vdd vss cg_inv
xd7  t7 t6 vdd vss cg_delay
xd8  t8 t7 vdd vss cg_delay
xd9  t9 t8 vdd vss cg_delay
xd10 t10 t9 vdd vss cg_delay
xd11 t11 t10 vdd vss cg_delay
xd12 t12 t11 vdd vss cg_delay
xd13 t13 t12 vdd vss cg_delay
xi13 t13b t13 vdd vss cg_inv
.ends cg_window

* phases of one path: ak0 and sk from its S line, ak0 falling with the line itself, ak1 and fk from its F line
.subckt cg_path f3 f5 f8 f9 s0 s5 s8 f fb s sb a0 a1 vdd vss
xa0  a0n s0 s8 vdd vss cg_nand2
xa0d a0 a0n vdd vss cg_drive_a
xa1  a1n f3 f8 vdd vss cg_nand2
xa1d a1 a1n vdd vss cg_drive_a
xf   fn f5 f9 vdd vss cg_nand2
xfd  f fn vdd vss cg_drive
xfi  fi fn vdd vss cg_inv
xfbd fb fi vdd vss cg_drive
xs   sn s5 s8 vdd vss cg_nand2
xsd  s sn vdd vss cg_drive
xsi  si sn vdd vss cg_inv
xsbd sb si vdd vss cg_drive
.ends cg_path

* unit delay of 0.1 ns at typical
.subckt cg_delay y a vdd vss
* channel length sets the delay
xp1 mid a vdd vdd sg13_lv_pmos w=0.6u l=0.22u
xn1 mid a vss vss sg13_lv_nmos w=0.3u l=0.22u
xp2 y mid vdd vdd sg13_lv_pmos w=0.6u l=0.22u
xn2 y mid vss vss sg13_lv_nmos w=0.3u l=0.22u
.ends cg_delay

* output driver for 40 fF
.subckt cg_drive y a vdd vss
* under 150 ps edges into 40 fF at the slow corner
xp y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends cg_drive

* output driver for 20 fF
.subckt cg_drive_a y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends cg_drive_a

* inverter
.subckt cg_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends cg_inv

* inverter with four times the drive
.subckt cg_inv4 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends cg_inv4

* always-on transmission gate, one inverter delay to match the true clock
.subckt cg_pass y a von voff vdd vss
xn y von a vss sg13_lv_nmos w=0.3u l=0.13u
xp y voff a vdd sg13_lv_pmos w=0.6u l=0.13u
.ends cg_pass

* two-input NAND
.subckt cg_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends cg_nand2

* three-input NAND
.subckt cg_nand3 y a b c vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a m1 vss sg13_lv_nmos w=0.9u l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w=0.9u l=0.13u
xnc m2 c vss vss sg13_lv_nmos w=0.9u l=0.13u
.ends cg_nand3

* two-input NOR
.subckt cg_nor2 y a b vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends cg_nor2

* three-input NOR
.subckt cg_nor3 y a b c vdd vss
xpa m1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=1.8u l=0.13u
xpc y c m2 vdd sg13_lv_pmos w=1.8u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends cg_nor3

* two-way transmission-gate mux: y = a while s is high, b while s is low
.subckt cg_mux2 y a b s sb vdd vss
xna y s a vss sg13_lv_nmos w=0.3u l=0.13u
xpa y sb a vdd sg13_lv_pmos w=0.6u l=0.13u
xnb y sb b vss sg13_lv_nmos w=0.3u l=0.13u
xpb y s b vdd sg13_lv_pmos w=0.6u l=0.13u
.ends cg_mux2

* latch, transparent while en is high
.subckt cg_latch q qb d en enb vdd vss
xin  x en d vss cg_tgate_n
xip  x enb d vdd cg_tgate_p
xinv qb x vdd vss cg_inv
xout q qb vdd vss cg_inv
xkp  k qb vdd vss cg_inv_weak
xkn  x enb k vss cg_tgate_n
xkq  x en k vdd cg_tgate_p
.ends cg_latch

* latch with q forced low while rb is low
.subckt cg_latchr q qb d en enb rb vdd vss
xin  x en d vss cg_tgate_n
xip  x enb d vdd cg_tgate_p
xinv qb x rb vdd vss cg_nand2
xout q qb vdd vss cg_inv
xkp  k qb vdd vss cg_inv_weak
xkn  x enb k vss cg_tgate_n
xkq  x en k vdd cg_tgate_p
.ends cg_latchr

* latch with q forced high while s is high
.subckt cg_latchs q qb d en enb s vdd vss
xin  x en d vss cg_tgate_n
xip  x enb d vdd cg_tgate_p
xinv qb x s vdd vss cg_nor2
xout q qb vdd vss cg_inv
xkp  k qb vdd vss cg_inv_weak
xkn  x enb k vss cg_tgate_n
xkq  x en k vdd cg_tgate_p
.ends cg_latchs

* transmission gate halves
.subckt cg_tgate_n y g a b
xn y g a b sg13_lv_nmos w=0.3u l=0.13u
.ends cg_tgate_n

.subckt cg_tgate_p y g a b
xp y g a b sg13_lv_pmos w=0.6u l=0.13u
.ends cg_tgate_p

* keeper inverter
.subckt cg_inv_weak y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends cg_inv_weak
