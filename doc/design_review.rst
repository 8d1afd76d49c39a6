Design review
=============

The architecture was reviewed before any circuit was designed. The
reviewers had only the specification and the plan, worked concrete cases
through it and reported the faults they could show. A second reading of the
plan added cases S1 to S3. The first cut of the whole circuit was then read
as netlists and waveforms (cases F1 to F10), and the RLDO change that
followed was reviewed before it was built by a reviewer who had only the
specification, the plan and the proposed change (cases C1 to C7). Cases L1
to L7 were found while the model, the controller and its flow were built
and joined to the circuit. Cases G1 to G8 come from a reading of the drawn
RLDO core, the model and the controller at their landing: a sign-off run
on a clean clone, the netlists of the RLDO's two leaves, the layout script
and its picture, the datasheet's curves and the CPU time of each bench.
Every fault below changed the plan, the circuit or a bench, and each names the
row or printed figure that covers it. Where that figure is still missed it
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain FVF at ff, 2.55 V, 85 C and zero load needs its pass gate near
       1.65 V, above VREF, so MC leaves saturation and VREF rises toward the
       rail.
     - high
     - MC's current is folded through an NMOS common-gate device into the pass
       gate, which a diode-connected PMOS loads to VRECT and MP mirrors.
     - ``psr`` and ``accuracy`` at ff and ss, with ``mc_sat_margin_v``
       (at least 0.1 V) and ``gate_headroom_v``
   * - R2
     - At tt, 2.2 V and 1.5 mA the pass gate follows the rail only through
       Cgs and 45 uA in MC gives about 1 mS, so rejection is 32 to 38 dB.
     - high
     - The gate follows the rail through the diode's conductance, and MC is
       biased adaptively from a sense copy of MP.
     - ``rejection_13m56``, ``fvf_loop`` and ``quiescent``
   * - R3
     - The rejection shares were added as if independent, and ripple on the
       FVF bias line was not budgeted.
     - medium
     - Shares add linearly to 0.5 mV, and the FVF bias lines are RC filtered
       against the rail.
     - ``rejection_13m56`` at every corner, and ``bias_line_ripple_ua`` of
       ``psr`` (the fold sink's 13.56 MHz current, at most 0.2 uA
       peak-to-peak)
   * - R4
     - 100 um² bandgap input devices give 32 to 34 mV at VREF at 3 sigma and
       48 to 50 mV with the mean shift, against 45 mV.
     - high
     - At least 300 um² for each bandgap input device, 200 um² for each OTA
       device, and at least 350 um² for R3 of the core.
     - ``untrimmed_accuracy`` with 30 samples at every corner, printing
       ``bg_offset_mv``
   * - R5
     - Scaling VREF from a nominal 1.2 V ignores the core's zero-TC voltage,
       which puts VREF near 1.55 V, or gives 108 ppm/C if the core is trimmed
       to 1.2 V instead.
     - high
     - The divider ratio is set from the simulated zero-TC VBG of the core.
     - ``drift`` at every corner and the mean of ``untrimmed_accuracy``
   * - R6
     - The neighbour's step moves the rail by -39.2 mV and +19.6 mV, not
       20 mV, so 27 dB of rejection leaves up to 2.6 mV at VREF.
     - high
     - Both edges of a 0.4 to 20 to 0.4 mA pulse are simulated, and at least
       33 dB of rejection is held from the OTA crossover up.
     - ``load_step`` at every corner and load, printing ``dip_mv``
   * - R7
     - A start-up kick on the pass gate cannot lift VREF while VFILT is 0, so
       VREF parks near one VSG of MC or locks near 1.0 V.
     - high
     - Start-up acts on VSET through a floor built from a replica of MC, which
       holds VREF near 1.35 V until the OTA takes over.
     - ``settling`` and ``start_up`` at ff and ss at both loads
   * - R8
     - With EN low or VDIG absent the pass gate is held at VRECT and MC
       conducts in reverse, so VREF reaches the rail at every power-up.
     - high
     - While ENR is low the fold is cut, VSET is held at VSS and a weak NMOS
       pulls VREF down.
     - ``start_up`` with ``vdig_delay`` and ``en_pulse``, printing
       ``vmax_1v8_v``
   * - R9
     - The controller can power up unreset with both selects high, which ties
       VBG to VREF through the test mux and latches VREF near the rail.
     - high
     - A VDIG power-on reset in the level shifter holds ENR low, and a
       rail-side interlock opens both switches while both selects are high.
     - ``start_up`` with ``vdig_delay``, both selects high at power-up. The
       controller's reset test comes with the controller.
   * - R10
     - Entering VBG mode with the pad at 0 V shares VBG's few picofarads with
       50 pF and knocks the core into its zero state.
     - medium
     - About 240 kohm of res_high_po in series in the VBG path, and the
       bandgap loop is also judged in VBG mode.
     - ``test_pad`` with ``vpad0`` of 0 and 1.5 V, and ``bandgap_loop`` with
       ``tmode`` 0 and 1
   * - R11
     - The bias is PTAT, so quiescent current at 2.5 V and 85 C is about
       108 uA, and the bias starts only near 1.8 V of rail.
     - medium
     - Budgets and the start-up timeline are restated with these figures.
     - ``quiescent`` at 2.5 V and 85 C, ``settling`` at ss
   * - R12
     - With MC's n-well on the rail its body effect moves VREF with the rail,
       costing about 15 dB of rejection.
     - high
     - MC sits in its own n-well tied to VREF.
     - ``rejection_13m56`` and ``load_step`` at zero load. LVS of the drawn
       RLDO comes with its layout.
   * - R13
     - MP's output conductance injects about 90 uA peak-to-peak of ripple
       current at 1.85 V and 1.5 mA, which 400 pF cannot absorb.
     - high
     - VREF carries about 2 nF of decoupling, MP's length is chosen for its
       output conductance, and the pole at the pass gate must stay above the
       FVF crossover.
     - ``rejection_13m56`` at ss, 1.9 V and 1.5 mA, ``rail_injection_ms``
       of ``psr`` (the rail's short-circuit current into VREF at 100 kHz,
       MP's output conductance included), and ``fvf_loop`` at both loads
   * - R14
     - Without a CPU budget the accuracy row alone, run as transients, would
       take hours.
     - medium
     - The accuracy bench is an operating point, each transient bench sets
       its own maximum step, and no planted fault aims at the accuracy row.
     - the time of the CI run, recorded in the README
   * - R15
     - The reference-error row of the model had no definition and no budget.
     - medium
     - The error is the largest deviation of VREF from its record mean at
       every bit decision of 10-bit conversions at 100 kS/s, and its 0.73 mV
       is shared between ripple and the one-sided dip of the step.
     - ``reference_error``, which comes with the model, and ``dip_mv`` of
       ``loadstep``
   * - R16
     - The quiescent total omitted the start-up parts and was taken at a
       point that the row never runs, and a current bench that ignores VREF
       would pass a circuit that does not regulate.
     - medium
     - Floor and start-up legs carry no current once started, and the
       ``iq`` bench prints nan unless VREF is within 3 %.
     - ``quiescent`` at 2.5 V and 85 C
   * - S1
     - At a 1.9 V source with the neighbour at 20 mA the shared ohm drops
       22 mV, so the RLDO sees 1.828 V at the ripple trough while the
       ripple benches have no neighbour current.
     - medium
     - The ``psr``, ``system`` and ``loop`` benches draw the neighbour's
       20 mA at the shared node, and the low-headroom case is taken at
       1.82 V.
     - ``rejection_13m56``, ``function`` and ``settling`` at ss, 1.9 V.
       The RLDO block bench ``psr`` (schematic) at ss, 0 C with the rail at 1.82 V and
       1.5 mA kept MP saturated (0.127 V above Vdsat, first cut).
   * - S2
     - A short load-step pulse ends before the bias filters and the outer
       loop have moved, hiding the slow part of the disturbance.
     - medium
     - Each level of the step is held for 30 us, and peak-to-peak is taken
       over the whole record.
     - ``load_step``
   * - S3
     - A frame sent straight after a VREF frame can form a false valid frame
       whose mode code is 3 to 15, which would drop the pad to IDLE.
     - medium
     - Codes 3 to 15 are invalid frames that leave the mode unchanged, and
       the logic bench sends frames back to back.
     - ``logic_bench``: every ordered pair of valid frames is sent back to
       back, and each of the 16 codes is sent with a mode in force
   * - F1
     - Load step at ss, 1.9 V, 0 C, 1.5 mA: 2.00 mV peak-to-peak. The FVF
       had 19.6 dB at DC and crossed over at 165 kHz, because MC carried only
       11 uA at full load (N x gm(MC) about 2.8 mS), and the rejection fell to
       22 dB near 100 kHz.
     - high
     - The mirror is 1:16 (MD 200/2 um, MP 4000/2.5 um), the sense offset is
       gone and the fold sink is 110/2 um, so MC keeps most of its current at
       full load. The sense copy stays at 0.97 of MD, 3 % under a loop gain
       of 1, against about 2.7 % of current mismatch at 3 sigma for the two
       pairs together at full load (C6 has the reviewer's estimate). The FVF
       now crosses over at 0.48 to 1.06 MHz.
     - ``load_step`` at every corner and load, ``fvf_dc_gain_db`` and
       ``fvf_crossover_hz`` of ``loop``, ``rail_injection_ms`` and
       ``rej_10k_db`` of ``psr``
   * - F2
     - Settling at ss, 1.9 V, 0 C, 1.5 mA: 14.6 %. The floor and the fold
       took their bias through three filtered lines in series, VREF sat near
       0.57 V until about 26 us, and the bandgap started late on a rising
       supply.
     - high
     - The fold sink, its cascode and the floor take their diode currents
       from the OTA's unfiltered line, each through one RC of its own. The
       bias cell's filtered FVF line lost its last load and is removed. The
       bandgap now starts with a current-limited kick, its load mirror held
       at its bias while the kick runs and its output gate coupled to VREF,
       so VBG no longer follows VREF up. Its overshoot fell from up to
       32.6 % to 0.44 to 1.37 % (``vbg_overshoot_pct``), still over the 1 %
       aimed at at six of the 24 points, and is listed after six recorded
       attempts.
     - ``settling`` at every corner and load; ``system`` printing
       ``floor_delay_us``, ``floor_v`` and ``vbg_overshoot_pct``
   * - F3
     - The floor put VREF between 1.19 V (ss) and 1.50 V (ff).
     - medium
     - The floor's current comes from the OTA line, and the limiter, which
       now trips at about 43 % of MC's idle current, lifts VREF onto it. In
       the chain VREF reaches 1.25 V 1.6 to 4.0 us after the bias core and
       sits at 1.27 to 1.43 V before the bandgap takes over. Three points at
       ff and 1.9 V stay under 1.30 V and three take over 3 us, so the floor
       is listed after four recorded attempts. A floor regulated from VREF
       would need VSET held by the OTA against a start-up reference, which
       was not built.
     - ``system`` printing ``floor_delay_us`` and ``floor_v`` at every
       corner and load
   * - F4
     - The leaf cells were written by a Python schematic writer as grids of
       labelled symbols without wires.
     - medium
     - Every leaf is an xschem schematic drawn and edited directly, with
       wires, rails at top and bottom and the reason for each size beside
       the device. The writer and its test are gone, and the bandgap fault
       patches the schematic.
     - ``make netlist``, every bench, and LVS of the drawn RLDO core
   * - F5
     - The filter resistor was res_high_po where the specification names
       res_xhigh_po.
     - low
     - res_xhigh_po, 0.69 by 100 um (about 315 kohm). The filter's noise is
       stated from kT/C (about 24 uV rms), because ngspice gives
       res_xhigh_po no thermal noise.
     - the filter netlist, ``settling`` and ``start_up``
   * - F6
     - ``make test`` needed pytest installed beforehand, and ``make sim``
       printed raw integrals and exited 1 on a settling miss.
     - medium
     - ``make test`` makes its own environment under ``build/``. The system
       bench takes its ripple integrals on a fixed grid and prints only
       figures.
     - ``make sim`` and ``make test`` in a fresh clone with an empty HOME
   * - F7
     - ``signoff sim ... loop --at tmode=0`` stopped on "tmode must be 0 or
       1, not '0.0'".
     - low
     - The loop bench reads tmode as a number.
     - ``bandgap_loop`` with tmode 0 and 1
   * - F8
     - At ss and ff the benches that start from an operating point reached
       it only through ngspice's transient fallback, whose end state nothing
       checked.
     - medium
     - Every bench that starts from an operating point runs on for 10 us
       (the load step uses the 4 us before its edge) and refuses a point
       where VREF still moves by a tenth of its row's budget. Node-sets that
       removed most of the fallbacks slowed the typical corner tenfold and
       were taken out (``doc/failures.rst``).
     - ``op_drift_mv`` of ``psr``, ``loadstep``, ``accuracy`` and ``drift``
   * - F9
     - The documents said that the FVF loop sets the 13.56 MHz rejection.
     - medium
     - The ``bands`` bench takes the outer loop and then the FVF loop out:
       the outer loop sets the rejection below about 30 kHz, the FVF loop
       from there to about 500 kHz, and the decoupling above 1 MHz, where
       the pass gate's tracking of the rail (MP's gate-drain capacitance)
       limits it to 45.1 dB at 13.56 MHz instead of 57.7 dB (tt, 1.5 mA,
       extracted core). The README gives
       the figures.
     - ``bands`` of ``benches/extra.toml`` (``make extra``)
   * - F10
     - Switching the ADC's 1.5 mA onto VREF pulled it down by 0.61 to
       0.81 V for 12 to 29 us, and switching it off overshot by up to
       131 mV.
     - high
     - The limiter is the slew path for the dip. It trips within about
       100 ns once MC falls to about 43 % of its idle current, pulls the
       pass gate with about 95 uA, and hands the load to the adaptive sink by
       charging the sense filter. The dip is now 101 to 104 mV with 11 to
       14 us of recovery, and the overshoot 65 to 76 mV (extracted core,
       ``make extra`` at 5b4f381). Neither reaches the aim of well under
       100 mV and about 10 us, and both are listed after nine recorded
       attempts, among them a pull-up on the pass gate and a shunt on VREF
       (``doc/failures.rst``).
     - ``adcstep`` of ``benches/extra.toml`` at every corner
   * - C1
     - With VDIG late, ENR rising on a 2.5 V rail at 85 C and no load, VREF
       reached 1.853 V at ff with high resistance and capacitance, because
       the limiter pulled the pass gate hard while the fold had no bias.
     - high
     - The fold's bias no longer waits on filtered lines, and the limiter
       pulls the pass gate with about 100 uA instead of 200 uA. The highest
       VREF over every start-up case of the sign-off run is 1.73 V (ss,
       2.5 V, 85 C).
     - ``start_up`` with ``vdig_delay`` and ``en_pulse``, printing
       ``vmax_1v8_v``, and ``make crossings``
   * - C2
     - With 1.5 mA, VREF stalled at the limiter's own level (1.18 to
       1.24 V) while the fold's lines came up, and settling was -1.33 % at
       ff with high resistance and capacitance, 1.9 V, 85 C.
     - high
     - As C1, and the limiter's pull-down on VSET, which fought the floor,
       is removed. Settling at that crossing is now 0.47 % with 1.5 mA,
       though VREF takes 14.5 us to reach its floor there (listed).
     - ``settling``, and the ``ff_high_rc`` crossing of ``make crossings``
   * - C3
     - After the ADC load switched on, the limiter's VSET pull-down held VSET
       down against the OTA for about 14 us.
     - medium
     - The VSET pull-down is removed.
     - ``adcstep`` of ``benches/extra.toml``
   * - C4
     - With the probe at MP's gate alone, the FVF margin at zero load is 38
       to 44.5 degrees (ff, 2.5 V, 85 C to ss, 1.82 V, 0 C).
     - medium
     - None in the circuit. The loop bench breaks G at every gate it drives,
       which is the return ratio of the node and also holds the sense copy's
       loop; the break at MP alone leaves that loop closed inside the
       measurement. Both figures are recorded here, and a 20 uA step at ff,
       2.5 V, 85 C showed no ringing in the reviewer's run.
     - ``fvf_loop``
   * - C5
     - At 1.82 V and 1.5 mA, MF sits 87 mV over Vdsat at ss, 85 C and
       68 mV at ss with low resistance and capacitance, 0 C, under the
       0.1 V margin.
     - low
     - None. Lowering VCAS by 40 mV raised the load step from 0.74 to
       1.27 mV because the sinks lose output resistance. MF stays saturated.
     - ``mc_sat_margin_v`` of ``psr`` and the ``ss_low_rc`` crossing
   * - C6
     - The limiter tripped at about 80 % of MC's full-load current, while
       the 3-sigma mismatch of its replica and mirrors is about 40 %.
     - low
     - The limiter's reference is halved, so it trips below about a third of
       MC's current.
     - ``untrimmed_accuracy`` with 30 samples (a tripped limiter pulls the
       pass gate and moves VREF)
   * - C7
     - The netlists of the proposed change carried no junction areas.
     - low
     - None needed: the copy given for review had them stripped, and the
       project's netlists take them from the kit's symbols.
     - ``make netlist``
   * - L1
     - VDIG can arrive long before the rail (1 ms ramp). The power-on reset
       lives in the rail-side level shifter, so a reset taken only from its
       VDIG detector reads as released while VRECT is still absent, and the
       controller powers up unreset.
     - medium
     - The level shifter gives the controller PORB on VDIG, a buffer of its
       rail-side OK signal, which stays low until both VRECT and VDIG are
       up. EN low clears the controller as well.
     - ``start_up`` (``ramps`` starts the controller's gate-level netlist
       unreset with both ramps and a late VDIG, and prints
       ``select_max_v``)
   * - L2
     - Because the frame register slides one bit an edge, an invalid frame
       of code 11 followed by one of code 10 or 11 holds a valid VREF frame
       across their boundary, and a VBG frame cut after 15 bits is completed
       by an idle-low SDI.
     - low
     - None in the logic: valid frames sent back to back never form a false
       frame. The datasheet states both cases.
     - ``logic_bench`` checks both cases as documented behaviour
   * - L3
     - A bench that starts the whole top from an operating point leaves the
       controller's registers in whatever state the solver found, possibly
       one that no reset reaches (a mode in force with no select raised).
     - medium
     - ``testpad`` and ``iq`` start from a rail ramp, so the power-on reset
       clears the registers as it does in use, and ``testpad`` then clocks a
       VBG frame. Benches where no logic acts use the analog level below the
       controller.
     - ``test_pad`` (``vbg_mode_us``), ``quiescent`` (refuses a run whose
       selects are high)
   * - L4
     - ngspice's default time-step control let the gate-level flip-flops
       lose their data: with steps of 100 ns allowed, the shift register
       missed bits and the mode never loaded.
     - medium
     - The benches that clock the controller force steps of 0.25 ns for
       the 4 ns after every SCK edge, by pulse sources on resistors, and use
       KLU.
     - ``test_pad`` (a frame that does not load leaves the pad at 0 V)
   * - L5
     - With 2 nF of decoupling the model's reference error was 0.511 LSB at
       ss, 1.9 V, 0 C against 0.5 LSB, because 44.3 dB of rejection at
       13.56 MHz left 0.30 mV of ripple against the 0.25 mV of the budget.
     - high
     - Decoupling grown to five gate and five MIM units (2.5 nF, about
       0.25 mm2).
     - ``reference_error`` at every corner, ``rejection_13m56``
   * - L6
     - The release of EN and of the power-on reset is not synchronised to
       SCK.
     - low
     - None in the logic. The flow times recovery and removal against SCK,
       and the datasheet gives the window in which the tester may release
       EN.
     - ``flow_slack``
   * - L7
     - The operating point of the whole top with its gates failed in gmin
       and source stepping at tt, 1.9 V, 0 C with the pad precharged to
       1.5 V, and ngspice's transient fallback then ran into sign-off's
       30-minute time-out.
     - medium
     - ``testpad`` and ``iq`` start from a 10 us rail ramp, whose operating
       point has the rail at 0 V, and measure once the chain has settled.
     - ``test_pad`` and ``quiescent`` at every point of their rows
   * - G1
     - ``rldo_psr``, the RLDO's own analog row, instantiated the level
       shifter, bias, filter, decoupling and the RLDO's schematic leaf, none
       of them drawn, so signoff judged it "met on the schematic" whatever
       its figure, and the row stood pending as a fault of the command.
     - high
     - ``vref_rldo_aux`` is drawn as a second leaf by the same Magic script
       as the core. The bench feeds the RLDO from sources with real
       impedances (rail through 1 ohm and 1 nH with the neighbour, ENR and
       ENRB through the level shifter's output resistance, IB_OTA as a
       Norton source with the bias cell's current, output resistance and
       ripple, VFILT through the filter's devices) and loads VREF with the
       decoupling's devices and the ADC.
     - ``signoff run signoff/vref_rldo.toml`` (DRC, LVS, extraction,
       ``rldo_rejection_13m56`` at 24 points, the MC well fault)
   * - G2
     - Sign-off took 35 min on a quiet 8-core machine against an aim of
       about 30, most of it in ``ramps``, ``loop``, ``testpad``, ``system``
       and ``accuracy``.
     - medium
     - ``loop`` finds its operating point once and starts its six sweeps
       from it as node-sets, ``ramps`` ends at its settling point when
       there is no EN pulse and takes longer steps on the 1 us ramp,
       ``testpad`` takes longer steps outside its frame, and ``accuracy``
       and ``drift`` take longer steps in their run-on and fallback. No
       point, sample or fault was dropped.
     - the CI run's time and each bench's CPU share in the README
   * - G3
     - Quiescent current was 114.09 uA at tt, 2.5 V, 85 C against 120 uA,
       4.9 % of margin.
     - medium
     - The OTA's tail halves with its output mirror at 1:2, so its
       transconductance and slew stay. The sense copy runs at half of MD's
       current with its sink mirrored 2:1, and the divider's units have
       twice the resistance.
     - ``quiescent`` at tt, and the datasheet's current budget from the
       ``budget`` bench
   * - G4
     - The datasheet gave "transistors" as the source of every circuit
       figure.
     - low
     - The source column names what was extracted and what was a
       schematic for each row.
     - the datasheet's table against the run that it cites
   * - G5
     - ``rldo_psr`` reached its operating point through the transient
       fallback without checking how far VREF still moved.
     - low
     - The bench runs on for 10 us, prints ``op_drift_mv`` and refuses a
       point that moved by more than 1 mV.
     - ``rldo_rejection_13m56`` at every point
   * - G6
     - The model bench wrote its block simulations as SPICE inside Python
       strings.
     - low
     - The six block simulations are plain decks in ``benches/model/``,
       which the script fills from ``$SIGNOFF_HEADER`` and
       ``$SIGNOFF_NETLIST``.
     - ``model_agreement`` and ``reference_error`` at every corner,
       ``tests/test_model_decks.py``
   * - G7
     - The trapezoidal rule rang on the rail's 1 nH after the neighbour's
       edge in ``loadstep``, 9.5 mV on the rail at ss, and added about
       0.015 mV to the disturbance.
     - low
     - The benches with load or pad edges (``loadstep``, ``padstep``, the
       ADC step and the load-step curve) integrate with gear, as do
       ``testpad`` and ``iq``, which take steps of up to 500 and 100 ns.
       ``loadstep`` prints the rail's ringing late in the 20 mA
       level: 16.2 mV with trapezoidal steps and none with gear at ss,
       1.9 V, 0 C, 1.5 mA, where the disturbance reads 0.789 instead of
       0.805 mV. The whole-chain and start-up benches, which have no edge
       on the rail, stay trapezoidal, because at 5 ns steps gear reads the
       ripple tone 0.4 dB high and at 1 us steps on the 1 ms ramp it ended
       with VREF above the rail.
     - ``load_step`` at every point
   * - G8
     - Source stepping could leave the bandgap in a low state (VBG near
       0.4 V) that the accuracy and drift benches accepted, and the
       bandgap took about 32 us to leave it.
     - medium
     - The start-up detector watches VBG alone and holds the kick until
       VBG passes 0.62 to 0.74 V, where the core has enough gain to leave
       the low state. ``accuracy`` and ``drift`` refuse a VBG outside 1.17
       to 1.31 V and start such a point from a 10 us rail ramp in the same
       run, and ``loop`` refuses it.
     - ``bg_low`` (the low state is left in 1.7 to 2.2 us at every corner),
       ``untrimmed_accuracy`` and ``drift``, and 100 samples of seed 11 at
       ss and ff, 1.9 V, 0 C
