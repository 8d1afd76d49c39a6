zarin-vref datasheet
====================

zarin-vref is a reference supply for the 10-bit SAR ADC of an inductively
powered implant, built on SKY130. It takes the rectified rail VRECT (1.9 to
2.5 V, with 100 mV peak-to-peak of 13.56 MHz ripple) and delivers VREF at
1.5 V with 0 to 1.5 mA of ADC load, at least 40 dB clean of the ripple,
with 2.5 nF of on-chip decoupling and no external pin. A bandgap supplied
from VREF sets the value through a passive RC filter, and a reference LDO
(RLDO) with a folded flipped-voltage-follower (FVF) output stage holds it
against the rail. A keyed serial test port on the 1.8 V digital supply
connects the bandgap or VREF to a test pad through break-before-make
switches.

.. image:: vref_rldo_core.png
   :width: 320

The picture shows the two drawn RLDO leaves, the core (OTA, compensation
capacitor and FVF stage) on the left and the aux leaf (bias lines, floor,
limiter, sense filter and divider) on the right, from ``make plot`` on the
GDS that ``make layout`` builds.

Block diagram
-------------

::

   VRECT ──┬───────────────┬─────────────────────┬───────────────┐
           │               │                     │               │
     ┌─────┴─────┐   ┌─────┴──────┐        ┌─────┴──────┐  ┌─────┴──────┐
  EN─┤vref_lshift├ENR┤ vref_bias  ├─IB_*──►│ vref_rldo  │  │vref_testmux├── TPAD
     │ POR, PORB │   │ peaking +  │        │ OTA, folded├──┼── VREF ────┤
     └─────┬─────┘   │ start-up   │        │ FVF, floor │  │            │
           │PORB     └────────────┘        └──▲────┬────┘  └──▲─────▲───┘
           │                                  │VFILT│VREF      │VBG  │SELR_*
           │       ┌────────────┐ VBG ┌───────┴┐    │   ┌──────┴┐  ┌─┴──────────┐
           │ VREF─►│vref_bandgap├────►│ vref_  │    └──►│ vref_ │  │vref_lshift │ x2
           │       │ 1:8 pnp +  │     │ filter │        │ decap │  └─▲──────────┘
           │       │ Miller amp │     └────────┘        └───────┘    │SEL_VBG, SEL_VREF
           │       └────────────┘                           ┌───────┴──────┐
           └───────────────────────────── SCK, SDI, EN ────►│ vref_testctl │ (VDIG)
                                                            └──────────────┘

============ =========== ======================================================
Block        Supply      Function
============ =========== ======================================================
vref_lshift  VDIG, VRECT level shifters, power-on reset, PORB to the controller
vref_bias    VRECT       peaking current source with start-up leg, bias lines
vref_bandgap VREF        1:8 pnp_05v5 core, two-stage Miller amplifier
vref_filter  none        res_xhigh_po and cap_mim_m3_1 low-pass, VBG to VFILT
vref_rldo    VRECT       OTA, VSET floor, folded FVF, divider, disable path
vref_decap   VREF        2.5 nF, five MOS units under five MIM units
vref_testmux VRECT       two T-switches to TPAD, 240 kohm in the VBG path
vref_testctl VDIG        keyed serial controller, sky130_fd_sc_hd cells
============ =========== ======================================================

VREF is 1.2121 times VFILT, set by a divider of 7 over 33 equal units, and
VFILT is the bandgap's output after the filter (about 315 kohm and 7.3 pF,
2.3 us). The bandgap's zero-TC output is 1.237 V at tt and 27 C.

Pins
----

===== ====== ============= ================================================================
Pin   Type   Domain        Function
===== ====== ============= ================================================================
VRECT supply 1.9 to 2.5 V  rectified rail, shared with the digital regulator
VSS   ground               substrate and return
VDIG  supply 1.6 to 1.95 V test controller, low side of the level shifters
EN    input  VDIG          high enables the IP, low powers it down and clears the test mode
SCK   input  VDIG          serial test clock, rising edge active
SDI   input  VDIG          serial test data, most significant bit first
TPAD  analog VRECT         test pad, open in normal operation
VREF  output 1.5 V         SAR reference, 0 to 1.5 mA
===== ====== ============= ================================================================

Operating conditions
--------------------

========================================= ========================== ========
Condition                                 Range                      Unit
========================================= ========================== ========
VRECT, DC                                 1.9 to 2.5                 V
VRECT ripple at 13.56 MHz                 100                        mV pk-pk
rail impedance shared with the neighbour  1 ohm in series with 1 nH
neighbour's load                          0.4 to 20, 1 ns edges      mA
VDIG                                      1.6 to 1.95                V
ADC load on VREF                          0 to 1.5                   mA
temperature                               0 to 85                    C
TPAD load in test                         1 Gohm and 50 pF
========================================= ========================== ========

The bandgap, the filter, the decoupling's gate units and the ADC's
reference input are 1.8 V devices supplied from VREF, so VREF must stay
below 1.8 V in every mode. The highest VREF in any start-up case of the
sign-off run below is 1.623 V (ss, 2.5 V, 85 C, 1 ms rail ramp with an
EN pulse and late VDIG, from ``vmax_1v8_v`` of the ``ramps`` bench).
Every device that can see more than 1.8 V in any state, EN low included,
is a g5v0d10v5 device. VDIG must not exceed 1.95 V.

Electrical characteristics
--------------------------

The figures come from ``bash .ci/run`` on a clean clone of commit b95fdc3
(2026-12-23, 8 cores, empty HOME), which runs ``signoff run`` on both
configurations. Each transistor row runs the tt models, the ss models with
high resistance and capacitance and the ff models with low resistance and
capacitance, each at the rail's 1.9 and 2.5 V, at 0 and 85 C and with
both ADC loads, unless its limit names one corner. The model rows run at
each corner's own rail and temperature (tt 2.2 V and 27 C, ss 1.9 V and
0 C, ff 2.5 V and 85 C). The worst figure is given with the point where it
fell.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 26 14

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - rail-to-VREF rejection at 13.56 MHz (``psr``, AC)
     - at least 40 dB
     - 45.56 dB
     - ff, 1.9 V, 0 C, 1.5 mA
     - extracted RLDO, other cells schematic with wire loads
   * - rejection at 13.56 MHz of the RLDO alone (``rldo_psr``)
     - at least 40 dB
     - 45.59 dB
     - ff, 1.9 V, 0 C, 1.5 mA
     - extracted RLDO, the rest as kit devices and sources
   * - whole circuit with ripple and ADC load, 13.56 MHz rejection, tt
     - at least 40 dB
     - 46.07 dB
     - tt, 1.9 V, 0 C, 1.5 mA
     - extracted RLDO, other cells schematic with wire loads
   * - the same at every corner
     - at least 40 dB
     - 45.66 dB
     - ff, 1.9 V, 0 C, 1.5 mA
     - extracted RLDO, other cells schematic with wire loads
   * - VREF disturbance from the neighbour's 0.4 to 20 mA step
     - at most 0.9 mV pk-pk
     - 0.805 mV
     - ss, 1.9 V, 0 C, 1.5 mA
     - extracted RLDO, other cells schematic with wire loads
   * - untrimmed VREF, mean plus or minus 3 sigma of 30 seeded samples
     - 1.455 to 1.545 V
     - 1.4753 to 1.5302 V
     - ff, 2.5 V, 85 C (high end)
     - extracted RLDO, other cells schematic with wire loads
   * - VREF drift, 0 to 85 C, box method
     - at most 60 ppm/C
     - 31.3 ppm/C
     - ff, 2.5 V, no load
     - extracted RLDO, other cells schematic with wire loads
   * - VREF error from its final value 30 us after a 10 us rail ramp
     - at most 1 %
     - 0.129 %
     - ss, 1.9 V, 0 C, 1.5 mA
     - extracted RLDO, other cells schematic with wire loads
   * - VREF after 1 us and 1 ms rail ramps, EN-low pulse, late VDIG
     - 1.455 to 1.545 V
     - 1.4973 to 1.5030 V
     - ss, 1.9 V, 0 C, 1 ms ramp (low end)
     - extracted RLDO, controller as gates, other cells schematic with wire loads
   * - quiescent current, rail and VDIG, test mode off, no ADC load
     - at most 120 uA, tt
     - 114.1 uA
     - tt, 2.5 V, 85 C
     - extracted RLDO, controller as gates, other cells schematic with wire loads
   * - bandgap voltage at TPAD against the internal node, 1 Gohm and 50 pF
     - at most 1 mV
     - 0.402 mV
     - ss, 1.9 V, 85 C, pad from 0 V
     - extracted RLDO, controller as gates, other cells schematic with wire loads
   * - phase margin, bandgap amplifier, test mode idle and VBG
     - at least 45 deg
     - 74.4 deg
     - ff, 2.5 V, 85 C, 1.5 mA, idle
     - extracted RLDO, other cells schematic with wire loads
   * - phase margin, RLDO outer loop
     - at least 45 deg
     - 76.7 deg
     - ff, 2.5 V, 0 C, no load
     - extracted RLDO, other cells schematic with wire loads
   * - phase margin, FVF local loop
     - at least 45 deg
     - 53.8 deg
     - ff, 2.5 V, 0 C, no load
     - extracted RLDO, other cells schematic with wire loads
   * - model against transistors, 13.56 MHz rejection
     - at most 3 dB, tt
     - 0.049 dB
     - tt, 2.2 V, 27 C, 1.5 mA
     - model against extracted RLDO, other cells schematic
   * - worst VREF error at the bit decisions of a 10 ms record
     - at most 0.5 LSB
     - 0.456 LSB
     - ss, 1.9 V, 0 C
     - model fitted to extracted RLDO, other cells schematic
   * - rejection at 10 kHz (stretch)
     - at least 60 dB
     - 47.1 dB, missed
     - ss, 1.9 V, 0 C, 1.5 mA
     - extracted RLDO, other cells schematic with wire loads
   * - VREF disturbance from a 1 V step on the idle TPAD (stretch)
     - at most 0.5 mV
     - 0.019 mV
     - ss, 1.9 V, 0 C
     - extracted RLDO, other cells schematic with wire loads

"Extracted RLDO" means both RLDO leaves as their Magic extraction with
wiring capacitance. Every other cell is its schematic with estimated wire
loads, and signoff words these rows "met on the schematic" because those
cells are not drawn. "Controller as gates" is its synthesised netlist of
sky130_fd_sc_hd cells, simulated with the kit's transistors. The
reference-error row runs the real-number model on the parameters fitted at
each corner. The 10 kHz stretch row is missed at every corner and gates
nothing.

The controller's own rows, from the same run:

==================================================== ======= ======= =====================
Row                                                  Limit   Result  Source
==================================================== ======= ======= =====================
failures of the self-checking bench (``logic``)      0       0       RTL in Icarus
unknown outputs after reset                          0       0       RTL in Icarus
worst setup or hold slack, slow and fast, 5 % derate 0 ns    0.224   routed, OpenSTA
routing, DRC and antenna violations                  0       0       routed, OpenROAD
==================================================== ======= ======= =====================

Figures with no row, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 46 24 30

   * - Figure
     - Range
     - Bench
   * - VREF floor delay after the bias core starts, 1.5 mA
     - 2.1 to 4.0 us
     - ``system``
   * - VREF floor before the bandgap takes over, 1.5 mA
     - 1.29 to 1.36 V
     - ``system``
   * - VBG overshoot while the bandgap starts
     - 0.44 to 1.37 %
     - ``system``
   * - 13.56 MHz current of the fold sink's bias line
     - at most 0.15 uA pk-pk
     - ``psr``
   * - MC's VSD over its saturation voltage
     - at least 0.75 V
     - ``psr``
   * - FVF loop crossover and gain at DC
     - 0.40 to 0.84 MHz, 21 to 23 dB
     - ``loop``
   * - bandgap dip when VBG mode connects the pad
     - at most 66 mV
     - ``testpad``
   * - select voltage while the controller starts unreset
     - at most 0.1 mV
     - ``ramps``

The floor and the overshoot miss the aims of the design (a floor within
about 3 us between 1.30 and 1.45 V, at most 1 % of overshoot) at some
points and are listed as open items. The settling row absorbs both.

Supply current
--------------

The current that each block draws from VRECT (and VDIG for the controller)
with EN high, the test mode off and no ADC load, from ``signoff sim
benches/extra.toml budget`` at tt (``make extra``, commit bc4cff9, both
RLDO leaves extracted, other cells schematic). The bench starts the chain
from a 10 us rail ramp and averages from 80 to 90 us, as the quiescent
bench does, with an ammeter in each block's supply. The bandgap and the
decoupling are supplied from VREF, so their current passes through the
RLDO's pass device, and the RLDO's share below leaves it out. The RLDO's
share includes the currents that the bias cell sinks from its OTA line and
the mirrors of that line.

=================================== =============== ===============
Block                               2.2 V, 27 C     2.5 V, 85 C
=================================== =============== ===============
vref_bias                           3.01 uA         3.49 uA
vref_lshift, three                  0.36 uA         0.49 uA
vref_bandgap                        9.81 uA         11.36 uA
vref_rldo                           76.54 uA        90.80 uA
vref_decap, leakage                 under 0.1 nA    under 0.1 nA
vref_testmux                        under 0.1 nA    under 0.1 nA
vref_testctl, from VDIG             1.1 nA          6.0 nA
total                               89.72 uA        106.15 uA
=================================== =============== ===============

Within the RLDO at 2.5 V and 85 C, the control device MC carries 60.2 uA,
set by its fold sink for the FVF loop's transconductance. The diode MD and
the sense copy MS carry 8.1 uA together, the OTA 5.5 uA, the limiter
7.8 uA, the mirrors of the OTA line 5.7 uA, the floor's reference leg
2.3 uA and the divider 1.2 uA. These are device currents read from a copy
of the bench run on the schematic leaves, whose RLDO total (102.17 uA with
the VREF loads) agrees with the extracted one within 0.01 uA.

The RLDO's adaptive fold sink (MS, MSK1 and MSK2) follows the ADC's load,
so with the 1.5 mA drawn at tt the IP's own current (VRECT plus VDIG, less
the load) is 229.2 uA at 2.2 V and 27 C and 250.0 uA at 2.5 V and 85 C,
of which the RLDO takes 216.0 and 234.7 uA (the same run at 1.5 mA).

Noise
-----

ngspice has no noise in transient and no periodic noise analysis, so the
noise of VREF is an estimate from ``.noise`` at the operating point, with
the neighbour at 20 mA (``signoff sim benches/curves.toml noise`` at tt,
2.2 V, 27 C, both RLDO leaves extracted, other cells schematic, from
``make curves`` at commit 39df9db):

=================== ================ ================
Band                No ADC load      1.5 mA
=================== ================ ================
10 Hz to 50 kHz     199.5 uV rms     199.5 uV rms
10 Hz to 100 MHz    241.5 uV rms     240.3 uV rms
=================== ================ ================

The band to 50 kHz covers the SAR's input at 100 kS/s.

ngspice simulates the filter's res_xhigh_po without its thermal noise, so
the filter's share is stated from kT/C. With 7.3 pF at 300 K that is
24 uV rms at VFILT, for any bandwidth that passes the filter's corner,
and 29 uV rms at VREF after the divider's gain of 1.212. It adds in
quadrature to the figures above, which gives about 202 uV rms to 50 kHz,
0.14 of the ADC's LSB of 1.465 mV.

Test mode
---------

The controller shifts SDI into a 16-bit register on every rising SCK
edge. A frame is the key 0xA5, a mode nibble and the nibble's complement,
most significant bit first.

====== ==== ===================== =========================================
Mode   Code Frame                 TPAD
====== ==== ===================== =========================================
IDLE   0    A5 0F                 open, both switch midpoints held at VSS
VBG    1    A5 1E                 bandgap output through 240 kohm
VREF   2    A5 2D                 VREF through the transmission gates
====== ==== ===================== =========================================

The edge after a frame's last bit takes the frame. A valid frame whose mode
differs from the present one drops both selects at once and raises the new
select two SCK periods later, so the tester sends at least three SCK edges
after the last bit of a frame. A frame with a wrong key or complement, and
every frame of codes 3 to 15, leaves the mode and the selects unchanged.
EN low or the power-on reset clears the mode and both selects at once, and
the power-on reset holds the controller clear until both VRECT and VDIG
are up.

The frame register slides one bit an edge, so any 16 consecutive bits that
form a valid frame are taken. Valid frames sent back to back never form a
false frame between them. Two cases can: an invalid frame of code 11
followed by one of code 10 or 11 holds a valid VREF frame across their
boundary, and a VBG frame cut after its 15th bit is completed by SDI
resting low. Both are checked by the logic bench as documented behaviour.

============================================ ======= ======= ===========
Timing                                       Min     Max     Unit
============================================ ======= ======= ===========
SCK period                                   50              ns
SDI setup before a rising SCK edge           30              ns
SDI hold after a rising SCK edge             5               ns
EN rise, setup before a rising SCK edge      30              ns
EN rise, hold after a rising SCK edge        5               ns
SCK edges after a frame's last bit           3
select rise after the frame's taking edge    2       2       SCK periods
============================================ ======= ======= ===========

The limits are the flow's constraints at VDIG from 1.6 to 1.95 V. The
routed controller met them at the kit's slow and fast Liberty corners with
a 5 % derate and 0.224 ns of worst slack (flow bench of the run above).

Application notes
-----------------

Decoupling
   VREF has no pin for an external capacitor. Its 2.5 nF (five MOS gate
   units under five MIM units, about 0.25 mm2) is part of the IP and sets
   the rejection above about 1 MHz, where the FVF loop runs out. It must be
   placed next to the RLDO with a short, wide VREF strap. The SAR's own
   reference capacitors add to it and should not be separated from it by
   more than a few ohm of wiring.

Rail connection
   The figures assume the digital regulator shares the rail through 1 ohm
   and 1 nH. More shared impedance raises the disturbance of the
   neighbour's step in proportion (0.9 mV peak-to-peak at most at these
   values), and the ripple figures hold for 100 mV peak-to-peak at the IP's
   VRECT pin. VSS must return to the rectifier's ground without the
   neighbour's current.

ADC load
   The rows hold with the ADC's 1.5 mA either drawn steadily or not at
   all. Switching the whole 1.5 mA onto VREF with a 1 ns edge, with the
   neighbour at 20 mA, gives the figures below (``make extra``,
   2026-12-23, commit 39df9db, both RLDO leaves extracted, other cells
   schematic). Recovery is the time until VREF stays within half an LSB
   (0.73 mV) of its settled value.

   ================ ====== ========= ========= ===========
   Corner           Dip    Recovery  Overshoot Recovery
                           after on            after off
   ================ ====== ========= ========= ===========
   tt, 2.2 V, 27 C  108 mV 12.4 us   69 mV     9.8 us
   ss, 1.9 V, 0 C   110 mV 13.5 us   77 mV     12.3 us
   ff, 2.5 V, 85 C  110 mV 10.9 us   66 mV     7.8 us
   ================ ====== ========= ========= ===========

   The SAR should therefore keep its reference load drawn. Where it
   switches the load, it must enable it at least 20 us before its first
   conversion and convert no sooner than 20 us after disabling it, which
   leaves 6.5 and 7.7 us of margin at the slowest corner. Charge drawn by
   the DAC at the bit decisions is covered by the reference-error row.

Start-up
   With EN high, VREF is within 1 % of its final value 30 us after the end
   of a 10 us rail ramp at every corner, and at ss, 1.9 V, 0 C with 1.5 mA
   it stays within half an LSB from 45 us after the ramp began (start-up
   curve below). VDIG may arrive before or after VRECT. Conversions should
   start no earlier than 50 us after the rail begins to rise.

Test pad
   In normal operation TPAD is open and both switch midpoints are held at
   VSS, so a 1 V step on the pad moves VREF by less than 0.02 mV (stretch
   row ``pad_step``). The pad should be bonded only to the tester's probe.

Production test
---------------

Each step runs at 27 C with VRECT at 2.2 V from a source whose impedance is
below 1 ohm, VDIG at 1.8 V and TPAD loaded by the instrument (1 Gohm and
50 pF). VREF carries no load during the test, so the SAR's reference load
must be off, and the rail current counts no other load on VRECT. SCK runs
at 10 MHz or less with SDI changing on falling edges. The limits carry a
guard band for a voltmeter of 0.5 mV accuracy and an ammeter of 1 uA. A
step that fails stops the test.

.. list-table::
   :header-rows: 1
   :widths: 5 25 17 8 20 25

   * - Step
     - Conditions
     - Measure
     - Wait
     - Limit
     - Design figure
   * - 1
     - EN low, SCK and SDI low
     - VRECT plus VDIG current
     - 100 us
     - at most 3 uA
     - 0.19 to 0.57 uA (ss to ff, at each corner's own rail and temperature)
   * - 2
     - EN high
     - VRECT plus VDIG current
     - 200 us
     - 70 to 119 uA
     - 87.1 to 114.1 uA (tt, 1.9 to 2.5 V, 0 to 85 C)
   * - 3
     - frame A5 2D, then 3 SCK edges
     - TPAD (VREF)
     - 150 us
     - 1.4555 to 1.5445 V
     - 1.4753 to 1.5302 V (mean and 3 sigma, every corner)
   * - 4
     - frame A5 1E, then 3 SCK edges
     - TPAD (VBG)
     - 150 us
     - 1.2018 to 1.2732 V
     - 1.2159 to 1.2622 V (mean and 3 sigma, every corner)
   * - 5
     - readings of steps 3 and 4
     - VREF over VBG
     - none
     - 1.2066 to 1.2190
     - 1.2086 to 1.2170 (mean and 3 sigma, every corner)
   * - 6
     - frame A5 3C, then 3 SCK edges
     - TPAD
     - 150 us
     - step 4 within 1 mV
     - mode unchanged
   * - 7
     - frame A5 0F, then 3 SCK edges, then TPAD held at VSS by the tester
       for 10 us and released
     - TPAD
     - 150 us
     - below 10 mV
     - both switches open
   * - 8
     - EN low for 10 us, EN high, frame A5 1E, then 3 SCK edges
     - TPAD
     - 150 us
     - step 4 within 1 mV
     - mode cleared and entered again

The limits of step 3 are the specification's 1.455 to 1.545 V less the
voltmeter's 0.5 mV. Step 4 takes the same window through the nominal ratio
of 1.2121 and gives up a further 1 mV for the pad's own error. Step 5
widens the spread of the accuracy bench by the error of the two readings
(0.002). The upper limit of step 2 is the specification's 120 uA less the
ammeter's 1 uA, and the lower one, about 15 % under the least design
figure, catches a block that did not start. The design figures are from
the accuracy and iq benches of the run above, and the off current from
the ``off`` deck of ``make curves`` (2026-12-23, commit 39df9db).

The waits come from the benches. The pad follows VBG through 240 kohm into
50 pF, a time constant of 12 us, and the ``testpad`` bench reads it 150 us
after the select rises, when it is within 0.40 mV of the internal node.
VREF mode has no series resistor, and the dip from the pad's 50 pF on
2.5 nF is gone in the same wait. Step 6 sends an invalid frame (code 3),
which must leave VBG on the pad. Step 7 returns to IDLE, where the tester
discharges the pad and the open switches must then leave it at VSS. A
switch left on pulls the pad back to VBG through 240 kohm, or to VREF,
well within the wait.

Production test covers the untrimmed value of VREF and of the bandgap at
one temperature, the quiescent and off currents, the test path and the
controller's modes, invalid frame and clear. It does not cover the rows
that only the design covers: rejection at 13.56 MHz and 10 kHz, the load
step, drift over temperature, settling and start-up at the rail's
extremes, loop stability, the model's reference error and the test pad's
accuracy itself, which are shown at every corner by the sign-off run.

Curves
------

The curves are drawn by ``doc/curves.py`` from ``make curves`` (2026-12-23,
commit 39df9db), both RLDO leaves extracted, other cells schematic.

.. image:: curve_rejection.png

Rail-to-VREF rejection against frequency at tt (2.2 V, 27 C), ss (1.9 V,
0 C, high resistance and capacitance) and ff (2.5 V, 85 C, low
resistance and capacitance), ADC load 1.5 mA, neighbour at 20 mA.

.. image:: curve_loadstep.png

VREF during the neighbour's 0.4 to 20 to 0.4 mA step at ss, 1.9 V, 0 C,
1.5 mA.

.. image:: curve_startup.png

Start-up from a 10 us rail ramp at ss, 1.9 V, 0 C, 1.5 mA, with the
ripple on the rail.

.. image:: curve_temperature.png

VREF against temperature at the three corners, 1.5 mA.
