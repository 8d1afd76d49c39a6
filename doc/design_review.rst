Design review
=============

The architecture was reviewed before any circuit was designed. The
reviewers had only the specification and the plan, worked concrete cases
through it and reported the faults they could show. A second reading of the
plan added cases S1 to S3. The first cut of the whole circuit was then read
as netlists and waveforms (cases F1 to F10), and the RLDO change that
followed was reviewed before it was built by a reviewer who had only the
specification, the plan and the proposed change (cases C1 to C7). Every
fault below changed the plan, the circuit or a bench, and each names the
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
     - ``logic_bench``, which comes with the controller
