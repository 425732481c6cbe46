Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the specification and the plan alone. Each finding below was
worked through by hand and the plan was changed; no limit was eased. A second
reading of the plan added R12. The last column names the bench or test that
covers the finding in this repository. The whole-macro benches ``supply``,
``modulator`` and ``spectrum`` are in ``benches/long.toml`` and not yet in
CI, because at about 4 s of CPU a sample they do not fit in the CI time.
``powerdown``, ``wakeup`` and ``ringdown`` run in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transmission gates on node A at ss, 1.08 V, -20 C. A short channel is
       off at mid-rail, and a long one carries enough signal-dependent channel
       charge to act as a Cpa of 3 to 15 % of C, which makes d negative (a
       growing ring) and moves it between corners by more than the whole
       window.
     - blocking
     - The 12 node-A switches are bootstrapped minimum-length NMOS devices
       with their gate one VDD above the channel. Transmission gates stay on
       the B side, whose nodes are driven again. Cl is sized from the
       measured Cpa.
     - ``ringdown`` (``resonator_loss``, ``resonance``, both impulse
       amplitudes, 8 mismatch samples), ``bootstrap``
   * - R2
     - CMFB sense capacitors left wherever leakage put them after power-down.
       A start 0.5 V off leaves about 22 mV of common-mode error at 1 us.
     - major
     - The CMFB takes pd and rst and presets its sense capacitors to
       vocm - vbcm. Its phases keep running through reset.
     - ``wakeup`` (``wakeup_common_mode``); with the preset a start 0.5 V
       off repeats the nominal record (R15)
   * - R3
     - A supply run with both tones at 10.078125 MHz cannot split the two
       gains, and the resonator's own ring leaks into bin 129 unless 1000 to
       2100 samples settle first.
     - major
     - Two runs of one deck (input tone, then supply tone), each fitted for
       the forced tone and the decaying fs/4 ring together.
     - ``supply`` (``supply_rejection``), tests of ``measure.tonefit``
   * - R4
     - An OTA sized for 250 MHz into 2.5 pF needs about 0.9 mW and has little
       phase margin.
     - major
     - The OTA is sized by the charge it moves at the slow corner, with a
       direct load of about 1.4 pF. The stability bench includes switch
       resistances.
     - ``stability`` (both phase-margin rows), ``modulator`` (``power``)
   * - R5
     - The OTA input common mode is 2 VOCM - VCM. With a minimum-length input
       pair the output peak and its DAC kick pass the slow-corner ceiling.
     - major
     - Longer input channel for Vgs at or below 0.50 V at the slow corner.
     - ``ota_headroom`` (project rows)
   * - R6
     - A-switch openings placed ahead of a CLK edge that the clock generator
       has not seen, a DAC select racing the A opening, and a CMFB refresh at
       the edge.
     - major
     - Every end-of-sample event follows the next CLK edge in a fixed order.
       The DAC select is latched until S falls. CMFB phases and the
       comparator reset change only in the all-open gap.
     - ``clocks`` (edge separation rows), ``modulator``
       (``bitstream_gain``), ``ringdown``
   * - R7
     - Ports that do not close: no idelay source, no driver of Bd to VCM
       before the decision, one bit a sample against two bits a clock, no
       rstb.
     - major
     - bias makes idelay, the DAC driver makes zk with break-before-make,
       DOUT[1:0] holds the high-half sample in bit 1, and the top level makes
       rstb.
     - ``modulator`` (``bitstream_gain``), ``tests/test_post.py`` (bit pair
       order)
   * - R8
     - Two mod-3 rings on the two CLK edges can come up out of phase and
       sample at 20 MS/s.
     - major
     - One self-correcting ring, with the falling-edge state derived from it
       at every falling edge. Power-down is released on a defined edge.
     - ``clocks`` (order errors with PD released in either CLK half)
   * - R9
     - CPU time: the spectrum and supply runs alone exceed the CI time limit
       at the first estimate of 1.5 s a sample.
     - blocking (CI)
     - The CPU time per sample is measured on the first whole-macro run and
       every bench is budgeted from it. The supply fit of R3 keeps its runs
       short.
     - CPU times in the README
   * - R10
     - Benches read y after the A switches have opened.
     - minor
     - Every switch is still closed 1 ns before the edge, where the benches
       read. The ring-down fit keeps an offset term.
     - ``ringdown``, ``tests/test_ringdown.py``
   * - R11
     - A running CLK into the sequencer's flops draws about 5 uA in
       power-down.
     - minor
     - The sequencer gates CLK at the macro input while PD is high.
     - ``powerdown`` (``powerdown_current``, stretch); the sequencer is not
       built yet
   * - R12
     - A skew between samples taken on the rising and on the falling CLK edge
       alternates the sampling instants. At 0.125 ns (a 50.5 % CLK duty
       cycle) the 10.078 MHz tone gets an in-band image at 9.922 MHz of
       -42 dBc, and SNDR falls to about 41.4 dB, which no corner row sees.
     - major
     - The clocks bench measures the half-period skew of the S-sampling edge
       at every corner against a project row of 15 ps. The CLK duty cycle is
       specified as 50 % within 0.04 % (10 ps), which keeps the total
       alternation under 25 ps and the image under -56 dBc.
     - ``clocks`` (``clock_half_skew`` row); the model does not carry the
       skew yet
   * - R13
     - In power-down the strobe is low, so the comparator's output SR latch
       has no defined state. The operating point put q = qb near 0.64 V with
       41 uA of crowbar current, and Q entered wake-up at mid-rail.
     - major
     - The comparator takes pd, which holds q low and qb high. The
       ``powerdown`` deck starts from the supply ramp like the other
       whole-macro decks.
     - ``powerdown`` (``powerdown_current``, stretch), ``comparator``
       (q and qb in power-down), ``wakeup``
   * - R14
     - On release, vbp had to fall about 0.5 V across about 5 pF of OTA
       top-source gates from 5 uA, and the cascode and vbcm lines followed
       it, so vbcm settled near the RST release, when the CMFB takes
       vocm - vbcm.
     - major
     - The vbp diode carries 20 uA and the cascode diodes 5 uA each. Every
       bias line settles within about 0.4 us of PD release at slow.
     - ``wakeup`` (``wakeup_bias``, ``wakeup_common_mode``)
   * - R15
     - The wake-up records started with the CMFB node 0.5 V high and low
       are undone by the power-down preset within nanoseconds, so they repeat
       the nominal record.
     - minor
     - One record a corner.
     - ``wakeup``
   * - R16
     - The loss capacitor's far plate was switched to out in both the
       sample and the feedback role while node A is isolated in hold, so its
       two transmission gates a branch did nothing that a wire does not.
     - minor (cost)
     - Cl is wired to out. The planted Cl fault moved to another slip of
       its kind.
     - ``ringdown``, the planted fault
   * - R17
     - Each bootstrap gate discharged into its ak line, about 2 mA a line at
       every falling edge, and the discharge device saw up to 1.43 V.
     - major
     - The gate is discharged to ground through a stack of three devices
       (one gated by the top plate, one at VDD, and a shared pull-down on
       the local complement of the phase). The stack stays within VDD, but
       switching glitches still put 1358 mV across one pair at fast, which
       stays open.
     - ``bootstrap`` (``bootstrap_terminal_voltage``), ``clocks``
   * - R18
     - The bootstrap clear still conducted while the bottom-plate switch
       turned on, for about three gate delays at each entry into a role,
       pulling vg and node A 10 to 25 mV toward ground.
     - minor
     - Each A phase has a local drive that rises only once the clear has
       fallen, so the gate cannot rise while the clear conducts.
     - ``bootstrap`` (turn-on charge from the sense side)
   * - R19
     - The stability bench put fixed ideal resistors where the switches
       are, where a B-side gate at slow may be 5 kohm rather than 2 kohm.
     - minor
     - The bench uses the resonator itself with its phases held (one path
       feeding back, one sampling, one holding), the closed node-A switches'
       gates held VDD above their channel.
     - ``stability``
   * - C1
     - d = 0.0109 at ss, 1.08 V, 85 C, wcs passives: the sampling path's
       bottom-plate gates settle too slowly.
     - major
     - Input-sample and VCM gates 7 um.
     - ``ringdown`` at the crossings (``make crossings``)
