Design failures
===============

Each entry records a failure met while designing, its cause, the fix and the
run that showed it.

Whole-macro transients stop at a comparator strobe
--------------------------------------------------

Every whole-macro transient stops with "timestep too small, trouble with node
vdd" within a few samples after reset is released, at the moment a comparator
strobe rises or falls. It happens with gear (second and first order) or
trapezoidal integration, KLU or the default solver, reltol 1e-3 or 1e-4, a
0.5 ns or a 5 ns step limit, and 1 nF of supply decoupling at the pin. Holding
the comparator's clock low removes it. Fixing the comparator's inputs with
sources, giving it its own supply, disconnecting the DAC driver, adding
100 ohm or 2 kohm in the strobe line, or feeding VDD through 1 mohm
instead of 0.5 ohm does not. The comparator alone, the clock
generator with the comparator as its load, and both with the bootstrapped
switches as load all run clean. Replacing both the MIM capacitors and the
rhigh VOCM divider with ideal elements in a diagnostic copy let one 1.3 us
run pass, but with the divider replaced by PMOS diodes (now in the bias
block) the ringdown at typical still stopped at 1.91 us. The cause is not
found. The whole-macro benches are therefore kept outside CI
(``benches/long.toml``). Shown by the ``modulator`` deck shortened to 2.5 us
in diagnostic variants of the top level at typical, and by the ``ringdown``
bench at typical.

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
