Design failures
===============

Each entry records a failure met while designing, its cause, the fix and the
run that showed it.

Whole-macro transients stop at a comparator strobe
--------------------------------------------------

Every whole-macro transient stopped with "timestep too small, trouble with
node vdd" within a few samples after reset, nearly always at the step that
carries a comparator strobe edge into the StrongARM latch. It happened with
gear (first and second order) or trapezoidal integration, KLU or the default
solver, reltol 1e-3 or 1e-4, itl4 = 50, rshunt = 1e11, a separate
comparator supply and 1 nF of decoupling at the pin. Holding the comparator's
clock low removed it, and the comparator alone ran clean because its own
bench steps at 50 ps.

With ``set ngdebug`` ngspice reports "non-convergence, node vdd is nan". The
solution vector becomes NaN in one Newton iteration, and every retry at a
smaller step starts from that vector, so the step shrinks to 6e-22 s and the
run aborts. The node name is only the first node in the matrix. The PSP model
as compiled for OSDI has no voltage limiting (it exports no limiting
function), so a Newton update across the latch's regeneration, or across a
cascade of clock-generator gates, can run far enough to overflow. A scan of
all 637 devices of the deck (635 in the macro) at the last accepted voltages and at extrapolations of up to
1000 times the last step found no NaN, which points to the iterate and not to
the model at a sane bias.

A 0.1 ns step limit in every whole-macro deck makes the stops rare. With it
the modulator deck ran 4 us at typical without a stop, where the 0.5 ns limit
stopped at 0.94 us, and four of five 3.2 us ``ringdown`` records ran through.
The fifth (the small impulse at typical with Cl at 8 fF) still stopped at
2.69 us, so the fix is not complete. A 0.2 ns limit inside the strobe window
alone still stopped at 1.21 us. Every internal node of every block also got its 1 fF
wiring estimate, which moved the stop but did not remove it. The limit costs
about 2.4 times the CPU time of the 0.5 ns limit. Shown by the ``modulator``
deck shortened to 1 to 4 us at typical, in diagnostic copies of the
top level.

Whole-macro operating point fails at slow
-----------------------------------------

At the slow corner (ss, 1.08 V, -20 C) the whole macro's operating point
does not converge, and ngspice's transient fallback fails too, so the
``ringdown`` bench gives no figure there. The macro starts in power-down,
where the bootstrap capacitors, the CMFB sense capacitors and the dynamic
DAC select nodes have no DC path, and the PSP model has no limiting for the
Newton iterations. The ``ringdown``, ``supply``, ``modulator`` and
``spectrum`` decks now start from zero with ``uic``, which is a supply ramp
through the 0.5 ohm source into the 1 nF pin capacitor while PD is high. With
it the ``ringdown`` bench ran whole at slow (d = 0.0067, 9.993 MHz). The
``wakeup`` deck still starts from the operating point, because its .ic on the
CMFB node is a forced operating-point value, and ``powerdown`` likewise.
``powerdown`` still fails its operating point at slow, and ``wakeup`` has not
been run at slow. Shown by the ``ringdown`` bench of
``benches/long.toml`` at slow, with Cl at 10 fF and at 8 fF and the old start,
and with Cl at 8 fF and ``uic``. Later the ``wakeup`` deck dropped its .ic
(R15) and both it and ``powerdown`` start from zero too. ``powerdown`` then
gave 0.16 uA at slow, and ``wakeup`` ran at all three corners. Its post step
had to take the PD release as the falling edge, because PD now rises with the
supply first.

Whole macro too slow with the first clock generator
---------------------------------------------------

The first integration had 1165 MOSFETs, 570 of them in the clock generator
and 240 in the twelve bootstrapped switches, and ran at about 6 s CPU a
sample with the default solver. KLU and reltol 1e-3 brought it to about 3 s.
The bootstrapped switch was cut to 8 devices, the DAC driver from 138 to 73
devices and the clock generator to 243, which gives 590 MOSFETs. Shown by the
``modulator`` deck shortened to 0.6 us and 2.5 us at typical.

OTA common mode below VOCM
--------------------------

After the OTA's bottom current source was split into a fixed and a
CMFB-controlled part, the output common mode settled 50 to 100 mV below
VOCM, because the narrow replica devices that set vbcm did not track the
OTA's 4 um fingers. The whole bottom source went back under CMFB control and
the replica was rebuilt from one OTA finger of each device. Shown by the OTA
operating-point deck at the three corners.

CMFB start 0.5 V high
---------------------

With the CMFB sense capacitors started 0.5 V high, the output common mode was
still 16 mV off 1 us after power-down release at typical, because a railed
output opens the CMFB loop and the OTA's gate capacitance on the cmfb node
slows every refresh. The CMFB now holds cmfb at vbcm and the sense
capacitors' output plates at vocm through power-down and reset (a true
preset), and the vocm and cascode lines were given less decoupling so that
the bias is up before reset ends. Shown by the OTA wake-up decks at the three
corners.

Cascode gates moved when the bias diodes were widened
-----------------------------------------------------

To make the bias lines settle early in reset (R14), the vbp diode was taken
from 5 to 20 uA and the vbcn and vbcp diodes from 2.5 to 5 uA. The first
attempt doubled the width of the long-channel cascode diodes and their
mirrors as single fingers. At slow, vbcn fell by 17 mV and vbcp by 30 mV, and
the smallest cascode Vds of the ``ota_headroom`` bench fell from 108 to
85 mV, because the 0.8 um and 2 um wide devices had set the original levels
through their narrow-width threshold. The widened devices are now two
fingers of the original width, which restored 108 mV at slow. Shown by the
``ota_headroom`` bench at slow before and after the change.

Stability operating point through the transient fallback
--------------------------------------------------------

With the resonator's own switches in the ``stability`` bench (R19), the
operating point failed gmin and source stepping, and ngspice's transient
fallback returned a state in which vg did not sit at out + vocm - vcm, so the
differential phase margin read 22 degrees. The holding path's top and bottom
plates have no DC path, so their voltages were left to leakage. Holding them
at vocm through 1 GH inductors, which are open in the AC runs, made the
operating point converge by dynamic gmin stepping. After the bootstrap
rework the fast corner, and with a nodeset the typical corner too, then
converged on a solution with every node below ground (vocm at -0.36 V),
because vg was held at out + vocm - vcm by a source that followed the OTA
output. Now vg, the gates and the holding plates are held from fixed
mid-rail sources, and only cmfb follows the output common mode, which
converges by dynamic gmin stepping at all three corners. The earlier bench
with ideal resistors converged by source stepping. Shown by the
``stability`` bench at the three corners, and by operating-point copies of
it.

A loss capacitor on vg is not a fault of the loss
-------------------------------------------------

With Cl wired to out (R16), the planted Cl fault needed a new slip. A Cl
wired from node A to vg instead of out was tried first. It left d unchanged
(0.00557 against 0.00558 at typical), because in the sample role node A sits
at out, so the sampling path's Cl then lies between vg and out and gives the
feedback path the same loss that its own Cl would. That slip is harmless and
was dropped. The planted fault is now the two node-A drives of one branch
swapped, which turns the ring into a period-3 pattern that the ring-down fit
rejects. Shown by one-record copies of the ``ringdown`` deck at typical with
each patch applied.

A 0.5 ns step limit moves d and still stops
-------------------------------------------

With the comparator's weaker tail the modulator deck ran 2 us with a 0.5 ns
step limit at all three corners, so the whole-macro decks were moved to that
limit. The full ``modulator`` deck then still stopped at 4.21 us at typical,
11 ns after a CLK edge, where the strobe fires. The ``ringdown`` bench at
0.5 ns gave d = 0.00527 at the large impulse and 0.00353 at the small one,
against 0.00558 and 0.00546 at 0.1 ns from the same deck, so the longer
steps also falsify the loss at small signals. The decks went back to the
0.1 ns limit. Shown by the ``ringdown`` and ``modulator`` benches of
``benches/long.toml`` at typical.

Integration method and tolerances
---------------------------------

Trapezoidal integration costs about a quarter less CPU than gear, so the
``ringdown`` bench was run with both before the change. At reltol 1e-3 gear
gave d = 0.00591 and trapezoidal 0.00557 (large impulse, typical, the
circuit before the bootstrap rework), and at reltol 1e-4 both gave 0.00583.
Trapezoidal at 1e-3 is thus off by 0.00026 and gear by 0.00008, so gear
stays. In the modulator deck with the strobe held low, abstol 1e-10 with
vntol 1e-5, and itl4 raised to 30 or 40, changed neither the iterations nor
the rejected time points, so every rejection there is a truncation-error
rejection. chgtol 1e-16 let the 2 ns reproducer run through at typical and
fast for about twice the iterations and still stopped at slow, because with
the default 10 fC floor the error control accepts 0.5 to 1 ns steps while
gate nodes of a few fF switch. Shown by copies of the ``modulator`` and
``ringdown`` decks at typical.

Gate discharge through a device at VDD alone
--------------------------------------------

The first R17 bootstrap discharged the gate to ground through a cascode with
its gate at VDD over a pull-down on the phase complement. It peaked at
1518 mV across one pair at typical and 1470 mV at slow, because a device
gated at VDD conducts only once its source is a threshold below VDD, so at
turn-off it sees the channel voltage plus a threshold. A third device above
it, gated by the top plate, follows the gate down and takes only about a
threshold, which gave 1169 mV at slow. Lifting the gate through that stack
at turn-on reached only 0.55 V at slow, so a device from the drive node now
pulls the bootstrap's inverter node down to start the turn-on. Sharing the
VDD-gated device between the p and n switch lowered the boost at slow to
1013 mV and split the two sides by 43 mV, and was dropped. Shown by the
``bootstrap`` bench at typical and slow in copies of each variant.

Comparator hysteresis from an unbuffered latch
----------------------------------------------

A leaner comparator with its SR latch and valid gate driven straight from
the StrongARM's latch nodes showed 5.7 mV of hysteresis at 0.45 V common
mode, and 1.9 to 2.4 mV with only the valid gate moved, because the load on
those nodes then depended on the stored decision. The matched inverters stay
in front of both. Shown by the ``comparator`` bench at typical and fast.

Slower comparator and strobe edges only moved the Newton stop
-------------------------------------------------------------

A 2.4 ns ramp on the comparator's tail gate, and a tail gate always on into
80 fF, moved the stop of the 2 ns reproducer from 0.96 us to 0.91 and 1.11
us, because the step had grown back to about 0.9 ns when the latch
regenerated with a time constant of about 0.27 ns. A 1/0.4 um tail still
stopped at 1.26 us with a 0.5 ns limit. The 0.5/1 um tail now keeps the
regeneration beyond a 0.5 ns step and met every comparator row (2.15 ns
decision at typical, 3.34 ns at slow). In the clock generator, four starved
stages of shrinking length, and eight long-channel inverters tapering from
2 um to 0.29 um after the ramp's trip, also only moved the stop (0.91 to
1.26 us), and a slow long-channel stage in the delayed-clock chain feeding
the state flops was found to be a second stop site. Changing only the clock
gate's width turned a clean 2 us fast run into a stop at 0.935 us, so single
runs cannot show a cure. Shown by copies of the 2 us reproducer at the three
corners.

Half-period skew from the clock gate, not the falling-edge path
---------------------------------------------------------------

The half-period skew of 27.6 ps at slow was first put down to the
falling-edge path, and widening its pass gate four times made it worse
(19.7 ps typical, 35.0 ps slow). The window after a rising CLK edge started
late because the clock-gating NOR's series PMOS pull-up was slow. A NOR with
3.8 um PMOS devices gives 2.9, 1.2 and 6.6 ps at typical, slow and fast.
Removing the strobe's own timing tap then cut the F-path-before-B
separation from 230 to 165 ps, which a longer delay stage restored, and a
2 um ramp precharge let the strobe fall only 44 ps after the B switches at
fast, so it is 1 um. Shown by the ``clocks`` bench at the three corners.

A tighter truncation tolerance only moved the Newton stop
---------------------------------------------------------

The stress deck cut to 3 us, with its 2 ns step limit, stopped at 0.909 us
at typical, 9 ns after the RST release, at the first strobe. The ramp had
reached 0.67 V at the end of a 1.2 ns step, and the next step held the
trip, the strobe and the comparator. With trtol = 3 it stopped at 0.985 us,
and with trtol = 1 at 2.56 us, after 1900 Newton iterations a sample
against 740, so a simulator option is no cure. Shown by copies of the
stress deck at typical with each option.

PMOS cascode starved at the hot low-supply crossings
----------------------------------------------------

At ss and ff with 1.08 V and 85 C the OTA's smallest cascode Vds at full
swing plus the DAC kick was 68.6 and 67.4 mV against 80 mV. The long-channel
vbcp diode ran in strong inversion while the PMOS cascode runs in weak
inversion, so their gate voltages drifted apart with temperature and the top
sources took 156 mV at -20 C and 197 mV at 85 C. A 1 um by 0.5 um diode at
ten times the cascode's current density tracks it and holds the top sources
15 to 35 mV above saturation. The smallest figure is now 86.7 mV, on the
NMOS side (ff, 1.08 V, 85 C). Shown by ``ota_headroom`` at the corners and
the crossings, and a sweep of diode sizes over six corners.

First tracking diode cost loop gain
-----------------------------------

A 1.2 um by 0.5 um vbcp diode put the top sources only 7 to 21 mV above
saturation and the loop gain fell from 53.06 to 52.61 dB. Doubling the
bottom current sources did not help, because at 1 um their output
conductance is set by their Vds, not by the margin over saturation. A 1 um
diode with 0.5 um PMOS cascodes (0.4 um before) gives 53.23 dB. Shown by the
``stability`` and ``ota_headroom`` benches at typical.

Bootstrap terminal voltage at fast
----------------------------------

The largest terminal voltage of the bootstrap is 1357.6 mV at fast against
1320 mV. With VDD at 1.32 V any overshoot past a rail fails the row. The
drive node floats for 0.25 ns between the A phase and the fall of clear and
is pulled to -38 mV (xm7, drive to vdd), clear dips to -75 mV through xpc
and xm3, and the drive's own gates overshoot their rails by 25 to 30 mV at
100 ps edges. A NOR pull-down on the drive node gated by clear removed the
drive dip but left 1357.2 mV (1342 mV on the switch devices alone), a weaker
xm5 and xm9 and a 2 um xm1 left it there too, and a reordered NOR stack gave
1476.9 mV. None was kept. Shown by the ``bootstrap`` bench at fast, which now
names the device and terminal pair of the peak.

Comparator variants against the strobe stop
-------------------------------------------

A block deck with the comparator, its SR latch, valid and the DAC driver,
fed by a ramp-tripped strobe with a 2 ns step limit, stopped in 6 to 10 of
16 runs at ramp currents of 4.6 to 11 uA. With the strobe edges placed on
time points it stopped in none, at large and small inputs, so the stop needs
the strobe edge and the decision inside one Newton solve. Slowing the
integration (a 0.3/2 um tail) left 1 stop in 16 but moved the regeneration
into steps of about its own time constant and gave a 5.16 ns decision at
typical. A 2 um tail stopped 11 times, 30 fF on the latch nodes 14 times, a
buffered strobe 8 times, an RC soft start of the tail gate once (3.67 ns
decision), a regeneration switch driven by the latch's own nodes 4 times
(5.21 ns at slow), and resets on every internal node once (4.19 ns at slow).
None was kept. In the whole macro with the strobe edges on time points, the
2 ns reproducer ran through 3 us at typical for about 1022 Newton iterations
a sample and stopped at slow (1.65 us) and fast (0.45 us) in the clock
generator's own stages. Shown by the block deck's runs and copies of the
reproducer.

Long-channel delay stages fell behind when hot
----------------------------------------------

At ss, 1.08 V and 85 C the ``clocks`` bench could not measure, because after
rising CLK edges the new F and S phases rose more than 5 ns after the edge.
The four long-channel delay stages (k1, k2, k5, p3b) slowed down with heat
more than the short-channel taps they were timed against. Each is now a
minimum inverter into a MIM plate capacitor (7, 7, 3 and 3 um sides), which
tracks the taps. The last new phase now rises 4.55 ns after either edge
there, and 2.63 ns after either edge at typical (3.60 and 3.06 ns before).
Shown by the ``clocks`` bench at the three corners and at ss, 1.08 V, 85 C.

Strobe trip stages against the Newton stop
------------------------------------------

Four loaded stages (2.4 ns) between the trip inverter and the strobe still
stopped the 2 ns reproducer at 2.58 us with nothing moving but the trip
node, a 1 fF high-gain node whose Newton iterate ran away. A trip stage
loaded with 24 fF followed by lighter stages stopped at 0.91 us at slow,
because one step then carried the light stages, the strobe and the
comparator together. A trip stage with an idelay-starved rise gave linear
edges and 2 ns steps, stopped at 2.12 us at slow and put the strobe at 13.8
ns at fast. Three 73 fF stages on minimum inverters made the trip safe (3 us
through at typical, 0.1 to 0.2 ns steps at the strobe) but put the strobe at
18.4 ns at slow, outside 8 to 14 ns, and the run then stopped in the
comparator's regeneration 1.4 ns after the strobe. A 3 um ramp precharge
left the larger ramp at 0.76 V at slow, so the strobe stuck high, and a 2.4
um PMOS in the trip stage put the strobe at 5.8 ns at fast. None was kept,
and the strobe circuit is unchanged. Shown by copies of the reproducer and
of the ``clocks`` bench.

A planted fault that makes the row unmeasurable is not counted as caught
------------------------------------------------------------------------

With the two node-A drives of one branch swapped, the ring-down record is no
second-order ring, the fit rejects it and the ``resonator_loss`` row has no
value at every corner. signoff's fault check counts a row as caught only
when it goes from pass to fail, so the first CI run with the ``ringdown``
bench ended in SIGNOFF FAIL. The fault stays, with a pending row, and a
second fault, the loss capacitor's far plate on vcm, moves d below zero,
where the row's limit catches it (d = -0.0105 at typical and -0.0091 at
slow). Shown by the fault runs of that CI run and
by copies of the ring-down bench with each patch at typical and slow.

A 0.2 ns step limit stops ring-down mismatch samples
----------------------------------------------------

To cut the cost of the ``ringdown`` bench, its step limit was raised from 0.1
to 0.2 ns. At typical the ring agreed with the 0.1 ns run within 0.00002 in d
(0.0055444 against 0.0055227) and cost 17 % fewer Newton iterations, but two
of the eight mismatch samples at typical stopped with "timestep too small,
trouble with node vdd" at 1.74 and 1.54 us, and three of eight with the OTA
and CMFB extracted. The limit stays at 0.1 ns. The cost was cut instead by
taking both impulse amplitudes in one record, with RST raised for 100 ns
between them and each impulse 55 ns after a RST release, which gave d within
0.000003 and d_small within 0.000007 of the two separate records at typical
with 22 % fewer iterations. Shown by ``signoff sim`` of copies of the bench at
typical with and without mismatch samples.

The resonator's ring-down rows fail with the first resonator layout
-------------------------------------------------------------------

DRC of the first resonator layout reported 26 NBL.a errors, where each
``ntap1`` PCell's own 1.48 um nBuLay square met the nBuLay that the deck
derives from the NWell with a 0.98 um diagonal step. Each PMOS row's NWell
now reaches 1 um past the tap's square. It also reported 66 pSD.b errors
from PMOS devices 0.6 um apart, whose pSD extends 0.18 um past each active,
and the device gap is now 0.7 um. LVS then refused the schematic's 108
estimated wire loads, which a drawn block loses to its extraction, found
outp, outn and vss shorted where the loss capacitors' Metal5 plates crossed
the strip that ties the dummy row to vss, and found every transmission-gate
PMOS source and drain open where the flipped rows' Metal2 tracks stopped 2 um
short. Each was mended in the layout script, and the runs that showed them
were ``signoff run signoff/resonator.toml --only drc,lvs``.

The layout that passed DRC and LVS put 66 fF on each node-A net (extracted,
``signoff extract signoff/resonator.toml resonator``), against the 4.6 fF of
the schematic. About 20 to 32 fF went to vss and 19 to 31 fF to the other
node-A nets, mostly sideways between the TopMetal2 joins that tied each
branch's two columns of the common-centroid array. The six nets agreed
within 0.44 fF. With this resonator extracted the whole-macro ring-down grew
from about 0.1 V to 0.43 V in 37 samples (d near -0.08) with unequal paths,
and the fit rejected it ("record does not follow a second-order ring", run
``signoff sim`` of ``ringdown`` at typical with the three drawn blocks
extracted). A coupling between node-A nets cannot be offset by the loss
capacitor, so the array was planned again with each branch in one compact
cluster and no long join.

The extracted OTA costs a third more CPU in every whole-macro run
-----------------------------------------------------------------

The first OTA layout drew every finger as its own PCell, so its extracted
netlist held 216 MOSFET instances where the schematic has 11 devices of 8 to
40 fingers. ngspice evaluates each instance, so the ring-down at typical with
the OTA and CMFB extracted took 727 s of analysis time against 540 s with
their schematics, with the same 146,000 Newton iterations and 2930 circuit
equations against 2315. The layout already used multi-finger PCells, so
grouping the fingers differently could not help. Wider fingers with the same
total width and length were then tried (tail 4 x 40 um, top sources 8 x 60
um), and the OTA stopped working: in the kit's model the current per um of a
0.5 um PMOS is flat up to 15 um fingers and falls about 20 times at 30 um and
400 times at 60 um, and that of the 2 um NMOS doubles from 4 to 40 um fingers.
With those widths the top sources carried almost no current, the stability
bench found no unity-gain point and the tail Vds at slow was 0.03 mV, while
LVS, which compares only merged sizes, still matched. Every device that
mirrors a bias reference keeps its reference's finger width. Only the input
pair (4 x 10 um) and the PMOS cascodes (8 x 15 um) took wider fingers, and
fewer dummies are drawn, which brings the extracted OTA from 216 to 180
MOSFETs. Shown by ``signoff sim signoff/ota.toml stability`` and
``signoff sim signoff/benpnp.toml ota_headroom`` at the three corners and by
direct runs of the model at typical.

The second resonator layout rings with a pattern of twelve samples
------------------------------------------------------------------

With each branch in its own cluster, node A came to 23.9 fF with nothing
between node-A nets, but the ring-down at typical still failed its fit, with
a growing ring whose envelope repeated every twelve samples, the image that
unequal paths give. Extraction showed a bottom-plate bus that coupled the
bottom plates of different branches by 58 fF and bs to bd by 92 fF, and in
the routing channel vgp to outn by 27.5 fF, vgn to outp by 19.4 fF (positive
differential feedback), vgn to a path-0 clock by 27 fF and vgp to vgn by 47
fF. Each branch's bottom-plate switches were moved under its own cluster, and
a grounded line now runs beside every analog net in the channel and both
bands. The ring-down then fitted, with d = 0.0101 at typical, and the loss
capacitor was cut from 20.7 to 16.1 fF for d = 0.00556. Shown by
``signoff sim signoff/benpnp.toml ringdown --corner typical --samples 0``
with the core extracted, before and after each change.

Layout faults fail to build when signoff builds them side by side
-----------------------------------------------------------------

In the clean-clone CI run the builds of two resonator faults failed
(``AttributeError: module 'sg13g2_pycell_lib.ihp.rfcmim_code' has no
attribute 'rfcmim'`` and ``No such file or directory:
'/tmp/rfcmim_code_pre.py'``), so signoff counted neither as caught. The kit's
PCell library writes each preprocessed PCell module to the same file under
the temporary folder and deletes it after loading, and signoff builds the
faults' copies at the same time, so one KLayout run deleted the file that
another was reading. The Makefile now gives every layout its own TMPDIR under
``build/tmp``. Three concurrent ``make -B build/gds/resonator.gds`` runs in
separate copies then all wrote the layout.

Resonator loss over 0.01 at ss, 1.08 V and 85 C
-----------------------------------------------

At ss with wcs passives, 1.08 V and 85 C the ``ringdown`` bench with the
resonator, OTA and CMFB extracted gave d = 0.01094 and d_small = 0.01100,
against 0.00870 at the slow corner (-20 C). CI runs the ring-down only at
the three sign-off corners, and ``make crossings`` had no ring-down, so the
miss went unseen. The OTA's differential loop gain falls from 52.6 to
50.5 dB between those two corners (``stability``), which accounts for about
0.0006.

Copies of the deck at that crossing located the rest. With the CLK period
doubled d fell to 0.00557, so most of the loss was incomplete settling and
not leakage. With the resonator's devices alone held at -20 C (trise) d rose
to 0.0121, so heat in the switches was not the cause. With bcs passives d was
0.00515, because smaller capacitors settle sooner. The output was still
moving in the last nanoseconds of each sample, and 1 ns before the edge the
OTA input held 7e-3 of y, against 2.2e-3 with the doubled period. The new
feedback path closes only 5.4 ns after the CLK edge there (3.2 ns at
typical), and the output then settled with a time constant of about 4 ns.
During that time the output also charges the sampling path through its node
A, and that path's bottom plates reach the input and VCM through 3 um and
4 um transmission gates, 4 to 5 kohm at slow and more when hot. Their RC
appears on y as a slow tail, and whatever is left of it at the sampling
instant scales the stored sample, which is loss.

The input-sample and VCM switches (xss, xz) are now 7 um, the size of the
feedback and DAC switches, in the schematic and the layout. In copies of the
deck with the extracted devices widened, 7 um gave d = 0.0074 at the
crossing, 10 um gave 0.0068, and widening the feedback switches 1.5 times as
well gave 0.0080, so those stay at 7 um. The redrawn resonator passes DRC and
LVS with the node-A nets unchanged (23.73 fF each). The loss capacitor was
not changed, because d moved most where it was highest: 0.00759 at the
crossing, 0.00561 at slow, 0.00407 at typical and 0.00278 at fast. Shown by
``signoff run benches/crossings.toml --only spec`` and ``signoff sim
signoff/benpnp.toml ringdown`` at the three corners, extracted core.
