Design failures
===============

Each entry is a failure met while the first cut was designed, with its
cause and the fix that was made. Figures are from schematic simulations at
the typical corner unless an entry says otherwise.

Reference regulator
-------------------

Adaptive bias of MC turned the FVF unstable
   MC was biased with a fixed current plus a tenth of MP's current from a
   sense copy. The sense-fed sink grew faster than the diode's current, which
   is positive feedback at the pass gate and gave a negative output
   conductance, so the FVF phase margin fell to 4 to 24 degrees. The sense
   copy was cut to 0.97 of the diode, its gate line was filtered to about
   80 kHz, and an 8 uA offset keeps it off at light load. MC's current now
   falls from 33 to 22 uA at full load instead of rising.

Fold cascode biased too high
   Two stacked NMOS diodes put the cascode gate at 2.1 V, so the fold device
   entered triode and the fold node followed the rail at 0.8 V/V. One narrow
   diode now sets the gate near 1.31 V.

Fold switch cost headroom
   The disable switch was in series at the pass gate and ate the low-rail
   margin. It now sits on MC's drain side, where it still isolates MC while
   disabled.

Floor clamp loaded the OTA
   About 150 mV past the floor the clamp still leaked about 50 nA into VSET,
   which cut the outer loop's DC gain to 11 to 14 dB and left VREF 8 to 18 mV
   high. A weak NMOS on VFILT now pulls the clamp's gate down once VFILT is
   near 1.1 V. A first version with its source on the reference node never
   turned on because of body effect.

Bootstrap capacitor too large
   20 pF from the rail to the pass gate, with MP's own gate capacitance, put
   the gate pole below the FVF crossover (4 degrees of margin at zero load).
   It is now 10 pF.

Pass device too wide
   At 4800/1 um, MP's Cgd left the pass gate tracking the rail at only
   -28 dB, which gave 44 dB of rejection at 1.5 mA. MP is now 2400/1.5 um.

OTA tail starved
   An input pair with W/L of 8 left the tail node at 0.29 V. The pair is now
   100/2 um.

VREF overshoot after an enable pulse
   In the ``ramps`` bench at tt, 2.2 V, a 5 us EN-low pulse followed by
   re-enabling drove VREF to 2.07 V, over the 1.8 V that the bandgap's
   devices may see. The OTA wound VSET up to 1.28 V while the fold sink had
   no bias yet (its filtered gate line returned about 15 us after ENR), and
   once the sink came back VREF followed VSET plus MC's VSG. A VSET limit
   now keeps VSET within one MC drop of VREF. A 1/100 replica of MC, fed
   from a 0.25 uA reference, pulls VSET down (and the pass gate, which also
   speeds the first start) whenever MC is starved, and draws about 0.5 uA
   otherwise. The peak is now 1.57 V at tt, 1.55 V at ss and 1.60 V at ff.

Limiter as a comparator broke the operating point
   The first VSET limit drove a switch from a comparator, and ``.op`` then
   settled at a false VREF of 1.01 V. The limiter's sense node is a diode
   node, so the limit is a current-mode mirror with no second stable state.

Slow start-up from 1 uA into the bias filters
   The pass-gate bias filter (2 pF) and the cascode filter (1 Mohm) were
   charged from 1 uA lines, and VREF took about 38 us from ENR to settle.
   The PMOS line capacitor is 0.2 pF and the cascode resistor 100 kohm, both
   corners near 800 kHz, and VREF settles about 22 us after ENR at tt.
   Shrinking the sink and cascode capacitors as well cut the FVF margin to
   36 to 39 degrees, because swings on the fold node couple into those
   gates, so they stay at 2 pF.

Load step limited by MP's output conductance
   At tt, 1.9 V and 1.5 mA the step left 1.78 mV peak-to-peak. MP went from
   2400/1.5 um to 4800/3 um, which roughly halves its gds and gives
   1.49 mV. The bootstrap capacitor went from 10 pF to 1.25 pF to keep the
   FVF margin, because MP's own Cgs already ties the pass gate to the rail.
   A 1:24 mirror reached 1.22 mV with 31 degrees of margin and a sense copy
   larger than the diode reached 0.70 mV but broke ``.op``, so both were
   reverted. The row is still missed.

Load step missed on the first cut (attempt 1 of this revision)
   At ss, 1.9 V, 0 C and 1.5 mA the step left 2.00 mV peak-to-peak. MC
   carried only 11 uA at full load, so N x gm(MC) was about 2.8 mS and the
   rejection fell to 22 dB near 100 kHz. The mirror went from 1:12 to 1:16,
   the sense offset was removed and the fold sink went from 80/2 to
   100/2 um, which gave 0.81 mV with 47.5 degrees of FVF margin at zero
   load (schematic).

Longer diode, lower margin (attempt 2)
   MD and MS at 3 um, the length of MP, gave 0.73 mV but cut the FVF margin
   at zero load to 40 to 45 degrees. MD and MS are 2 um long and MP is
   4000/2.5 um, which gave 0.80 mV with 51 to 54 degrees.

Faster outer loop did not help (attempt 3)
   A 1:2 OTA output mirror moved the outer loop's crossover from 80 to
   146 kHz, left the step at 0.78 mV and cut the FVF margin to 44 degrees.
   A smaller compensation capacitor cut it to 36 degrees, because VSET no
   longer holds MC's gate still at the FVF crossover. Both were reverted.

Divider and sink leg (attempt 4)
   The divider was made twice as long and the sink diode's leg half as
   wide, which saved about 5 uA, and the fold sink went to 110/2 um. The
   step fell to 0.72 mV at ss (schematic, core as schematic). Moving the
   fold's bias onto the OTA line for start-up raised it to 0.79 mV.

Ideas that made the step worse
   A PMOS cascode on MS with its gate on G put MS in triode, lowered the
   sense ratio and gave 1.44 mV. Lowering VCAS by 40 mV, for more margin on
   MF, cut the sinks' output resistance and gave 1.27 mV. Both were
   reverted, and MF keeps its 68 to 87 mV over Vdsat at the crossings.

Settling missed on the first cut (attempt 1 of this revision)
   The floor and the fold took their bias through three filtered lines in
   series and VREF sat near 0.57 V for 15 us at ss. The floor's current
   source moved to the OTA's unfiltered line, the limiter was made eight
   times faster and the filters were shortened. Settling fell to 0.3 % at
   ss with 1.5 mA.

Start-up overshoot and stall after the limiter change (attempt 2)
   The review of the change found VREF at 1.85 V after a late VDIG with the
   fast transistors and high resistance and capacitance, and VREF stalled at
   the limiter's own level (1.18 to 1.24 V) with 1.5 mA, because the fold
   still waited on the filtered lines and the limiter's VSET pull-down
   fought the floor. The fold sink and cascode now take their diode current
   from the OTA line, the VSET pull-down is gone, and the limiter pulls the
   pass gate with about 100 uA instead of 200 uA. The peak after a late VDIG
   at tt, 2.5 V, 85 C fell from 1.78 to 1.67 V.

Floor level lowered (attempt 3)
   Without the ADC load at 2.5 V the floor was 1.59 V at ss and 0 C and
   1.31 V at ff and 85 C. The floor is I x RZ on VSET plus MC's
   source-gate voltage, and the second spreads by about 190 mV over process
   and temperature while the first stays within about 20 mV. RZ went from
   215 to 170 um. The floor at ss, 2.5 V, 0 C fell to 1.50 V, but at ff and
   at tt, 85 C, 1.9 V with 1.5 mA VREF no longer reached 1.25 V before the
   filter rose, and the bandgap's overshoot there grew from 5.2 to 10.0 %
   and from 3.2 to 9.1 % (system bench, extracted RLDO core). RZ was
   restored.

Floor detector on VREF (attempt 4)
   A comparator of VFB against a pnp Vbe plus I x R level of 1.14 V (a
   floor of 1.38 V) was added, and its current raised the limiter's pull
   while VREF was below that floor. VREF then reached 1.25 V 1.1 to 2.0 us
   after the bias core at eight system points (ss, tt and ff, 1.9 and
   2.5 V, 0 and 85 C, 0 and 1.5 mA), against 2.1 to 10.1 us before, but the
   level stayed at 1.26 to 1.63 V. Below the floor the FVF holds VREF at
   VSET plus MC's source-gate voltage whatever pulls on the pass gate, and
   above it nothing lowers VSET. The comparator's other output was then
   made to pull the floor's gate GFL down above the floor, which gave 1.18
   to 1.61 V, because the Vbe and I x R node rose to 1.33 V while the bias
   started and VSET cannot be pulled down once the follower has raised it.
   Both were removed. A floor within 1.30 to 1.45 V needs VSET regulated
   from VREF during start-up, for example by holding the OTA's reference
   input at such a level until the bandgap is up. That changes the
   regulator's architecture and was not built.

Pass-gate pull-up from the fold node
   A PMOS pull-up on G, switched by an NMOS on the fold node F, was tried
   for the ADC load release. F sits at 0.57 V at ff, 85 C and zero load,
   near that NMOS's threshold, so it pulled G to the rail and opened the
   FVF. It was removed.

VREF shunt too slow for the load release
   A shunt on VREF driven by a replica of MC, through a current comparator,
   was tried against the overshoot when the ADC load switches off. VREF
   rises 0.75 V/us there (1.5 mA into 2 nF) and the overshoot is over in
   about 150 ns, before the comparator's node had moved. It was removed,
   and the overshoot stays 67 to 77 mV.

ADC load step, stronger pull-down alone (attempt 3)
   MLG at 100/0.5 um gave a dip of 171.7 mV at ss in ``adcstep`` against
   164.6 mV, because its larger gate slowed LY, which MLP charges with only
   0.82 uA there. Halving RSA alone left the dip at 162 mV and the recovery
   at 23.6 us, and raised ``loadstep`` at ss, 1.9 V, 0 C, 1.5 mA from 0.80 to
   0.82 mV. Both were reverted (extracted core, as in every figure below).

ADC load step, wider limiter mirror (attempt 4)
   MLP four times wider with MLM at eight times MLD kept the trip point but
   gave a dip of 177 mV at ss, because MLM's gate loaded LX, which then
   lagged MLR. A 1.8 pF capacitor from VREF to LX alone left the dip at
   166 mV, because MLG gave only 50 uA at ss and could not hold VREF. The
   capacitor was kept for the attempts that followed.

ADC load step, trip closer to the operating point (attempt 5)
   MLM at 2.2 times MLD against MLP at three times its old width tripped the
   limiter at about 70 % of MC's idle current, and the dip at ss fell to
   98.9 mV. At ss, 1.9 V, 0 C and full load, though, MLM's saturation
   current was only 8 % above MLP's and LY sat at 0.13 V at the operating
   point, well inside the mismatch of the replica and its mirrors. It was
   reverted.

ADC load step, OTA frozen while the limiter acts (attempt 6)
   An NMOS on NOD, driven from LY, cut the OTA's tail while MC was starved,
   so that VSET would not wind up. Recovery at ss rose from 14.7 to 16.0 us,
   because the OTA was left the whole error once the limiter released. In
   ``loadstep`` at ss, 1.9 V, 0 C, 1.5 mA the rail then alternated by about
   1.5 mV from one time step to the next, a trapezoidal artefact, and the
   bench read 0.85 mV instead of 0.82 mV. It was removed.

ADC load step, boost of the sense filter (attempt 7)
   A mirror of MLY that charges SAF hands the limiter's current over to the
   adaptive sink. At 13 times MLY's current it drove SAF past SA, VREF rose
   to 1.554 V and recovery at ss took 19.4 us, so the kept boost is twice
   MLY's current. The first mirror sat in an n-well on VRECT, whose drain
   junction coupled the rail step into SAF (``loadstep`` 0.817 mV at ss
   against 0.804 mV without it), so the mirror runs from VREF. With the
   mirror on VREF, ``ramps`` at ss, 2.5 V, 0 C, 1 us ramp and 5 us EN pulse
   started from an operating point with SAF at -1349 V and VREF at -0.92 V,
   a false solution of res_xhigh_po's behavioural body, and VREF ended at
   0.72 V. RSA is now res_high_po of the same resistance (220/0.35 um).

ADC load step, faster sense filter (attempt 8)
   RSA at a third of its length brought recovery at ss from 14.4 to 11.7 us
   with the new limiter, but raised ``loadstep`` at ss, 1.9 V, 0 C, 1.5 mA
   to 0.84 mV and cut the FVF margin at ff, 2.5 V, 0 C, no load to 51
   degrees. It was not kept.

ADC load step after the limiter change (attempt 9)
   The limiter now trips at about 43 % of MC's idle current (57 % of its
   full-load current at ss, 1.9 V, 0 C, the closest of the 24 points) and
   raises LY in about 100 ns: MLP is 20/4 um, MLM 48/2 um (six times MLD),
   MLY 0.7/0.5 um under MLG 35/0.5 um, and CLX (1.8 pF) ties LX to VREF. MSB0
   to MSB2 charge SAF with twice MLY's current while the limiter acts. Over
   30 mismatch samples at that point, six times MLR's current stayed 1.38 to
   2.17 times MLP's, and 0.9 uA pushed into LY on top tripped no sample. The
   dip and the recovery still miss the aim of well under 100 mV and about
   10 us, and the release is unchanged. After the limiter releases, MC is
   still short of its current until SAF settles on SA, the OTA winds VSET up
   by about 14 mV at ss meanwhile, and VFILT carries the bandgap's response
   to the dip (-11 to +4 mV at ss), so VREF stays outside 0.73 mV for several
   microseconds more. Quiescent current at tt, 2.5 V, 85 C rose from 109.86
   to 114.09 uA. The table gives ``adcstep`` before and after (dip and
   overshoot in mV, recovery to within 0.73 mV in us).

   ====== ========== ========= ================ =============== =============== ==============
   Corner Dip before Dip after Overshoot before Overshoot after Recovery before Recovery after
   ====== ========== ========= ================ =============== =============== ==============
   tt     142.5      100.6     69.1             68.9            19.8            12.1
   ss     164.6      102.2     76.2             76.0            26.1            14.9
   ff     133.0      103.8     65.5             65.3            15.2            9.8
   ====== ========== ========= ================ =============== =============== ==============

Bandgap
-------

pfet_01v8 threshold too high for a 1.5 V supply
   A long pfet_01v8 needs a VSG of 1.1 to 1.2 V at 1 uA, so a
   strong-inversion load mirror does not fit under 1.5 V. The load is wide
   and short (L of 0.5 um) in weak inversion, with 100 kohm of res_high_po
   degeneration to bring down its share of the offset.

Missing model bins
   pfet_01v8 at L of 30 um gave "could not find a valid modelname". The
   kit's bins stop at L of 8 um (20 um only at W of 0.42 um), with at most
   7 um a finger. Widths are set with fingers and long lengths with series
   devices.

Input pair out of headroom at ss
   At ss, 0 C and VREF of 1.4 V the pair entered triode and VBG moved by
   -33 mV/V of VREF. Each input device was split into two L = 8 um halves in
   series, and the load was made wider and shorter. The figure is now
   -0.11 mV/V.

Filter resistor made no noise
   res_xhigh_po gave about 1.7 nV/rtHz in ``.noise`` (from its heads only)
   against about 72 nV/rtHz expected. The filter resistor was first made
   res_high_po, which shows its thermal noise and a kT/C of 23.7 uV, but the
   specification names res_xhigh_po. It is res_xhigh_po again (L of 100 um,
   time constant 2.29 us at tt), and the filter's noise is stated from kT/C
   because the simulator omits it.

Systematic offset moved with corner
   The core current is PTAT while the bias current is not, and the first
   output device gave 0.49 mV of offset at ff. The output device is sized so
   that its VSG matches the degenerated load at tt, and the offset stays
   within 0.2 mV.

Start-up overshoot of VBG (attempt 1)
   OUT1 started near VSS and the kick through M11 held it there, so M7 was
   fully on while VREF rose and VBG followed VREF to its floor. ``bg_ramp``
   at ss with a 1 us ramp and a 1.65 V hold put VBG 33.4 % over its final
   value, and ``system`` gave 32.6 % at ss, 2.5 V, 0 C without load. Two
   30 by 30 um MIM units were placed from OUT1 to VREF, and M11's source was
   taken to VSS through one tail unit (1 uA). VBG then stayed low during the
   ramp but overshot by 9.6 % at the 1.65 V hold, 2.4 % at a 1.3 V hold and
   5.0 % on ``system`` at the same point. While the pair was starved, MIR
   sat at VREF, and the 2 uA tail needed about 1 us to pull it back, so M4
   could not lift OUT1 in time. The current-limited kick was kept.

Start-up overshoot of VBG (attempt 2)
   Two sinks from NBIAS (W of 1 um, L of 8 um, about 60 nA each) were left
   on MIR and OUT1 to keep the load mirror conducting. The overshoot at the
   hold fell to 0.99 % (1.65 V) and 0.57 % (1.3 V), but VBG moved up by
   0.8 mV and the rise from the 1.3 V hold to 1.5 V still overshot by
   2.9 %. C1 causes that step error. VBG stays put while OUT1 must follow
   VREF, so the OTA has to deliver C1 times the slope of VREF. The sinks
   were removed.

Start-up overshoot of VBG (attempt 3)
   A MIM capacitor as large as C1 (22 by 22 um, C9) was placed from MIR to
   VSS. It draws the same current through M3 during a VREF ramp, and M4
   returns it into OUT1. With the sinks of attempt 2 the step overshoot fell
   to 1.6 %, but the overshoot at the 1.65 V hold rose to 2.3 % because MIR,
   now slower, drifted back up after the ramp. C9 was kept.

Start-up overshoot of VBG (attempt 4)
   M19 and M20 (one tail unit, switched by SU) hold MIR at its bias only
   while the kick runs, so the mirror is ready when the pair takes over and
   leaves no offset afterwards. The kick became two tail units. ``bg_ramp``
   at ss gave 0.85 % at the 1.65 V hold and 1.45 % on the step from 1.3 V,
   and ``system`` gave 1.08 % at ss, 2.5 V, 0 C and 0.66 % at ss, 1.9 V,
   0 C, 1.5 mA. The kick then took about 5 us to pull OUT1 down against
   the two MIM units, and ``settle_err_pct`` at ss, 1.9 V, 0 C, 1.5 mA rose
   to 1.60 %, over its limit of 1 %. The capacitor from OUT1 to VREF was cut
   to one 20 by 20 um unit (C8) and the kick to three tail units (M16).

Start-up overshoot of VBG (attempt 5)
   This is the design as kept. VBG no longer follows VREF while it ramps,
   and the peak now comes later, when VREF turns from falling to rising
   near its floor. M7 then has only 65 to 100 mV across it, so VBG follows
   that turn by 11 to 14 mV before the bandgap loop (crossover about
   130 kHz) pulls it back. The aim of at most 1 % is not met at two of
   the five points. VBG now reaches 1.22 V 2.2 to 2.5 us after the end of
   the ramp on ``bg_ramp`` instead of at once, and ``settle_err_pct`` at
   ss, 1.9 V, 0 C, 1.5 mA rose from 0.36 to 0.53 %. The bandgap's phase
   margin fell from 88.9 to 74.4 degrees (worst at ff, ``loop`` over every
   point at ss, tt and ff), because C9 slows the mirror.

   .. list-table:: ``system``, ``vbg_overshoot_pct`` (signoff sim,
      schematic bandgap, extracted RLDO core)
      :header-rows: 1

      * - Corner, rail, temperature, load
        - Before (%)
        - After (%)
        - ``settle_err_pct`` after
      * - ss, 2.5 V, 0 C, 0
        - 32.60
        - 1.16
        - 0.012
      * - ss, 1.9 V, 0 C, 1.5 mA
        - 7.07
        - 0.46
        - 0.529
      * - tt, 2.2 V, 27 C, 0
        - 17.26
        - 1.17
        - 0.005
      * - ff, 2.5 V, 85 C, 0
        - 2.10
        - 0.95
        - 0.002
      * - ff, 1.9 V, 0 C, 1.5 mA
        - 6.73
        - 0.87
        - 0.003

   .. list-table:: ``bg_ramp`` with a 1 us ramp, peak over the final VBG
      (signoff sim, schematic)
      :header-rows: 1

      * - Corner, hold
        - On the hold, before (%)
        - On the hold, after (%)
        - After the rise to 1.5 V, before (%)
        - After the rise to 1.5 V, after (%)
      * - ss, 1.65 V
        - 33.35
        - 0.49
        - 0.02
        - 0.41
      * - ss, 1.3 V
        - 5.00
        - 0.11
        - 2.47
        - 1.07
      * - tt, 1.65 V
        - 33.27
        - 0.43
        - 0.02
        - 0.35
      * - tt, 1.3 V
        - 4.92
        - 0.19
        - 2.36
        - 0.89
      * - ff, 1.65 V
        - 9.88
        - 0.36
        - 0.02
        - 0.30
      * - ff, 1.3 V
        - 4.80
        - 0.13
        - 2.41
        - 0.94

Start-up overshoot of VBG (attempt 6)
   Changes for a faster loop were tried on top of attempt 5 and reverted.
   C1 and C9 of 18 by 18 um, with a kick of two units, gave 0.97 % at tt,
   2.2 V, 27 C but 1.28 % at ff, 2.5 V, 85 C, where the faster slew of OUT1
   lifted the peak of the start-up itself. At 16 by 16 um the start-up
   overshot by 2.2 % at tt.
   MIM capacitors across R5 and R6 (30 by 30 um) to speed up the mirror
   gave 1.04 % at tt. M7 at L of 1 um (W of 392 um) left the peak in place
   and moved VBG down by 2.3 mV. The sinks of attempt 2 added to attempt 5
   moved VBG up by 0.7 mV and left the peak within 0.1 mV.

Bandgap held in its low state after source stepping
   In the accuracy bench with 100 samples of seed 11, sample 110005 at ss
   and ff, 1.9 V, 0 C read VBG of 0.47 and 0.41 V and VREF of 1.428 and
   1.350 V. Source stepping had ended with the core nearly off and VREF on
   the RLDO floor, and VREF moved by only 0.012 mV in the 10 us run-on. The
   same sample started normally from 10 us and 1 ms rail ramps, and a
   longer run-on left the low state only after about 32 us.

   The start-up released SU once M13, with its gate on INP, won against the
   weak M12. With VREF on its floor that happened at a VBG of about 0.42 to
   0.48 V. While the core carries almost no current, VBG, INP and INN sit
   together, and at 0 C the core gives the amplifier only 0.04 mV at a VBG
   of 0.475 V and 0.6 mV at 0.55 V, against an input offset of up to about
   1 mV, so a sample whose offset holds OUT1 up keeps M7 off. In the chain
   SU stood part way up (0.61 and 0.58 V). There M11 and M19, of equal size
   on the same gate, limit their own currents, and the hold current that M4
   returns into OUT1 cancels the kick, because the 3 to 1 ratio of the
   current-limited kick only holds with SU fully up. With VREF steady on the
   floor, C8 and C1 keep OUT1 where it is, and the few nA that were left
   moved it by tens of mV in tens of us.

   The detector now watches VBG alone. Its pull-up is two pfet_01v8_lvt of
   W 0.42 um and L 8 um in series, and its pull-down four nfet_01v8 of the
   same size in series. SU stays at VREF, with kick and hold both limited by
   their sinks, until VBG reaches 0.63 to 0.76 V (ss and ff, 0 and 85 C,
   VREF of 1.3 to 1.45 V, VBG forced in a dc sweep), where the core gives
   the amplifier at least 8 mV at 0 C. At the working VBG the pull-up has
   0.26 V of gate drive at VREF of 1.5 V and SU sits below 2 mV. Its
   leakage adds 3 nA to the bandgap's current at ff, 85 C and 1 nA at tt,
   85 C (``bg_op``).

   ``bg_low`` solves the operating point with VBG held at 0.40 to 0.60 V
   and OUT1 at 0.9 V, VREF at 1.3 V, lets both go and prints the longest
   time for VBG to reach 1.1 V (nan if it stays low for the 60 us run).

   .. list-table:: ``bg_low``, ``leave_us`` (signoff sim, schematic)
      :header-rows: 1

      * - Corner
        - 0 C, before
        - 0 C, after
        - 27 C, before
        - 27 C, after
        - 85 C, before
        - 85 C, after
      * - tt
        - nan
        - 2.00
        - 54.5
        - 1.87
        - 15.5
        - 1.73
      * - ss
        - nan
        - 2.13
        - nan
        - 2.03
        - 22.8
        - 1.92
      * - ff
        - nan
        - 1.79
        - nan
        - 1.71
        - 10.9
        - 1.53

   The rest of the start-up moved little. ``bg_ramp`` with a 1 us ramp
   reaches 1.22 V 1.9 to 2.1 us after the ramp instead of 2.2 to 2.5 us,
   with overshoots within 0.07 percentage points of the old ones. The
   ``system`` bench gave 1.34 % of VBG overshoot at ff, 2.5 V, 0 C (1.37 %
   before) and 0.098 % of settling error at ss, 1.9 V, 0 C, 1.5 mA
   (0.129 % before). The eight gates on VBG cost the bandgap loop
   0.1 degree, 74.30 against 74.41 at ff, 2.5 V, 85 C, 1.5 mA (``loop``
   over the 16 points at ff). Both chain benches ran with the extracted
   RLDO core.

Start-up overshoot grew with the detector on VBG
   With the detector's pull-down of four devices, the VBG overshoot of the
   whole-chain bench grew at several points (at ff, 1.9 V, 85 C, no load
   from 1.74 % with the old detector to 2.21 %, and at the crossing of ss
   transistors with low resistance and capacitance, 1.5 mA, from 0.88 to
   3.66 %), because the kick is now held until VBG itself is high. With
   three devices in series the release comes 10 to 25 mV of VBG earlier
   (0.62 to 0.74 V over ss and ff, 0 and 85 C and VREF of 1.3 to 1.45 V),
   and over the 24 points of the whole-chain bench the overshoot falls or
   stays within 0.004 percentage points at every point, with 2.10 % at
   worst (ff, 1.9 V, 85 C, no load) and 11 points over 1 % instead of 14,
   and 1.78 % at that crossing. ``bg_low`` still leaves the low state in
   1.67 to 2.24 us (tt, ss and ff at 0, 27 and 85 C, schematic). The
   overshoot stays an open aim.

Bias, level shifter and test mux
--------------------------------

Bias start-up node at mid-rail
   The release detector was an inverter on a floating node, which the PMOS
   drain-to-well junctions pulled to half the rail during the ramp. The
   inverter drew 6 uA and the start-up kick never fired. It is now a latch
   with a weak holder, a MIM capacitor to VSS and a re-arm from ENRB.

Kick indistinguishable from core current
   The kick pulled the PMOS gate line, so a copy of the core current could
   not tell it from real core current. The kick now goes into the NMOS gate
   line, and the leg releases when a full PMOS copy outruns the holder.

Bias did not restart after an EN-low pulse
   After a 1 ms rail ramp and a 5 us EN-low pulse at 2.5 V and 0 C, VREF
   ended near 0.95 V at tt and ff. The start-up kick drove the peaking core
   to about six times its design current, and with only 0.14 pF on the
   latch node the core copy tripped the latch within about 70 ns, during
   that first swing. Released there, the core fell back to nearly off and no
   second kick came. The latch node now carries about 2 pF, so the kick
   lasts about 2 us and ends after the swing. The failure depended on the
   time step, which is why the 1 us ramp (smaller steps) did not show it.

Weak NMOS not weak
   A 0.42/20 um g5v0d10v5 NMOS carries 0.4 to 2 uA over the rail range.
   Four are stacked in series to stay under 0.5 uA.

Slow creep of the bias
   With W/L of 1 the core ran in moderate inversion with a loop gain near
   +1, and the output crept for several microseconds. The core uses wide
   weak-inversion devices with a ratio of 8.

FVF bias filter starved the other outputs
   The filter hung on the shared output diode, so charging its capacitor
   starved IB_BG and IB_OTA for about 10 us. IB_FVF has its own PMOS copy
   and diode.

No g5v0d10v5 model above L of 20 um
   Longer devices gave "incomplete or empty netlist". Long devices are
   series stacks of 20 um.

Test mux too slow at ss
   With its n-well on the rail, the PMOS switch was barely on at 1.24 V with
   a 1.9 V rail at 0 C and left 4.5 mV of unsettled error. Each PMOS well is
   tied to its half's outer node, at W of 20 um.

Model, controller and decoupling
--------------------------------

Reference error missed at ss
   The first model run gave a reference error of 0.511 LSB at ss, 1.9 V,
   0 C against 0.5 LSB (0.379 at tt, 0.358 at ff). Its worst decisions fall
   where a dip from the neighbour's edge meets a ripple peak, and 44.3 dB
   of rejection at 13.56 MHz left 0.30 mV of ripple, over the 0.25 mV of
   the budget. The decoupling grew from four to five gate and MIM units
   (2.5 nF). The whole chain's rejection at ss went from 46.5 to 48.0 dB
   and the load step from about 0.80 to 0.76 mV (schematic core), the FVF
   margin at ff rose to 53 degrees (extracted core), and the reference
   error fell to 0.455 LSB at ss, 0.332 at tt and 0.307 at ff.

Model rejection too high at low frequency
   Without the gate capacitances of the RLDO's reference input, which feed
   rail and VREF current back into VFILT, the model's rejection at 10 kHz
   came out about 4 dB above the transistors' at typical. They are fitted
   from 10 kHz to 1 MHz and carried by the filter model.

Gate-level flip-flops lost their data
   In the first whole-chain run with the controller's netlist, the shift
   register missed bits and the mode never loaded, while the same netlist
   worked alone at a 0.1 ns step. ngspice let its steps grow to the bench's
   100 ns limit between clock edges, and the flip-flops' internal nodes
   rang with the trapezoidal rule. Gear integration was worse. A pulse
   source on a resistor that forced steps of a few ns while SCK ran still
   lost the frame in 4 of the 24 test-pad runs at tt, 0 C in a full
   sign-off run. Four such sources now force steps of 0.25 ns for the
   4 ns after every SCK edge, and the three of those points rerun loaded
   the frame at 2.30 us.

Test-pad operating point never finished
   The fourth point (tt, 1.9 V, 0 C, pad precharged to 1.5 V) ran into
   sign-off's 30-minute time-out, twice. Gmin and source stepping failed on
   a singular matrix at the fold's cascode line, and ngspice's transient
   fallback then made no progress for more than 12 minutes, with or
   without a supply ramp inside it. The testpad bench now starts from a
   10 us rail ramp, lets the power-on reset clear the controller and
   clocks the frame at 60 us, and the iq bench starts the same way and
   sends no frame. That point gave 0.304 mV in 2 minutes, and iq at tt,
   2.5 V, 85 C gave 109.86 uA as before, in 24 s instead of several
   minutes.

Controller cost in the chain
   The netlist's 52 cells cost about 3.4 ms of every Newton iteration,
   more than the analog chain, so ``ramps`` took 72 s instead of 27 s at a
   1 ms ramp (tt, 2.2 V). The 1 ms ramp now allows steps of 1 us, which
   moved the figures by 0.3 mV at most at the two ss points compared. The
   benches that carry the controller use KLU, and benches where no logic
   acts use the analog level below it.

Benches and measurement
-----------------------

ngspice control language
   ``<`` inside ``let`` is taken as a redirection, so comparisons use ``lt``.
   Vectors made after ``op`` are gone once ``ac`` runs, so the operating
   point's verdict is kept in a shell variable. Expressions in braces are not
   evaluated on control lines, so ``meas`` windows are computed with ``let``.

Whole chain fell into its zero state at the operating point
   From ``.op`` the level shifter's latch settled with ENR low and the chain
   off. Benches that start from ``.op`` give ngspice a node-set guess of the
   started state, and each of them prints nan when VREF is out of range. The
   chain's own start-up is shown by the ``ramps`` and ``system`` benches.
   At ss, 0 C the plain iteration still failed, and ngspice's transient
   fallback stopped after its default 10 us with VREF at 1.07 V. The
   fallback now runs for 150 us, long enough for the chain to start.

Bandgap loop gain had right-half-plane poles
   With only the bandgap core cut, the path VBG, VFILT, VREF, output stage,
   VBG stayed closed. It is positive at low frequency because the bandgap
   runs from VREF, and the return ratio's phase rose by 180 degrees near
   6 kHz, which read as a margin of 436 degrees. The probe now splits VBG
   across the bandgap's boundary so that both paths pass through it.

Drift read from a loose operating point
   ngspice's default reltol of 1e-3 lets VREF settle anywhere within about
   1.5 mV, a fifth of the drift budget, and the first full run read
   59.9 ppm/C at ff, 1.9 V where neighbouring corners read 31 ppm/C. The
   drift and accuracy benches run with reltol of 1e-6. Even then the
   temperature sweep, which starts each point from the previous solution,
   put VBG up to 9 mV low at some temperatures at ss and ff with a 1.9 V
   rail and no load (85 ppm/C). The drift bench now solves a fresh
   operating point at each temperature and reads 20 to 31 ppm/C there.

Sign-off time spent in gmin stepping
   The accuracy samples took about half of a full sign-off run, 13,500
   CPU-seconds, because each ran gmin stepping, source stepping and the
   transient fallback twice at a reltol of 1e-6. On the first sample of
   each of the 12 accuracy points, source stepping at the default reltol
   gave VREF within 10 uV of the tight solution, so the 1.5 mV above came
   from the fallback's early stop and not from the tolerance. Both benches
   now skip gmin stepping, take the operating point at the default
   tolerance and read VREF where the 10 us run-on ends. The 30 samples at
   ss, 1.9 V, 0 C took 9 s instead of 67 s with the same statistics, and
   the drift sweep at ff took 18 s instead of 119 s, with figures within
   0.08 ppm/C of the old ones (schematic core, signoff sim).

Ripple measure leaked the DC of VREF
   The whole-chain bench took the 13.56 MHz tone from the products of VREF
   with a sine and a cosine over 7374 ns, which is 99.99 ripple periods. Up
   to 0.12 mV of VREF's 1.5 V leaked into the products, against a tone of
   about 0.25 mV. Moving the window by 30 us to save run time moved the
   rejection at ff, 1.9 V, 0 C, 1.5 mA from 45.7 to 42.1 dB, with the same
   waveform. The bench now takes out the mean of each window before the
   products. At that point and at ss, 1.9 V, 0 C, 1.5 mA it reads 45.55
   and 46.34 dB over the old window (45.73 and 46.34 before), and 45.62 and
   46.41 dB over a window ending at 80 us with steps of up to 5 ns, which
   halves its run time (signoff sim, extracted core).

False peak after the enable pulse
   The start-up bench printed a VREF peak of 1.817 V at ff, 2.5 V, 0 C
   after the 5 us EN-low pulse on the 1 ms ramp, over the 1.8 V of the
   devices on VREF. That ramp allows steps of 1 us, and the pulse's 1 ns
   edges come from a behavioural source, which sets no breakpoint, so the
   restart was crossed in a few steps. A pulse source on a resistor that
   forced steps of 25 ns from just before the pulse to 30 us after it
   fixed that point (1.584 V) but gave 1.738 V at the same corner with VDIG
   arriving 20 us late, in the next full run. At that point the peak read
   1.738 V with 25 ns steps, 1.593 V with 5 ns, 1.600 V with 2 ns and
   1.602 V with steps of at most 50 ns throughout and 25 ns across the
   pulse, which took 5 min 13 s instead of 43 s. The forced steps are now
   1 ns apart (2 ns period) across the restart, which costs 48 s there.

Spurious crossing at gigahertz
   The FVF return ratio rose back to 0 dB near 5 GHz through the 1 nH rail
   and the gate capacitances, and the worst crossing read -378 degrees. The
   loop sweep stops at 1 GHz, where every loop is more than 30 dB down.

Instance parameters with spaces
   xschem writes the junction-area expressions in quotes with spaces inside,
   which broke a whitespace split of instance lines, so the probe found no
   gate on VSET. Instance lines are split with quoted values kept whole.

Load-step bench refused a settled point
   After the bandgap and limiter changes the sign-off run voided
   ``load_step`` at ss, 1.9 V, 85 C, 1.5 mA: the operating point came from
   source stepping with VREF 0.11 mV off, and VREF took about 5 us to
   settle, so it moved 0.11 mV between 1 and 5 us against the bench's
   0.09 mV. The neighbour now steps at 15 us, the bench checks VREF between
   11 and 15 us and takes the peak-to-peak from 11 us. That point gives
   0.777 mV with 0.004 mV of drift, and the 24 points give 0.254 to
   0.805 mV.

Operating point only through the transient fallback
   At ss, gmin and source stepping fail on a singular matrix at the
   bandgap's 8x emitter, and ngspice keeps the state where its transient
   stopped. Node-sets on the RLDO's bias lines and the bandgap core removed
   the fallback at most ss points but sent the tt points into gmin stepping,
   which made an accuracy sample ten times slower (20 s instead of 2 s), so
   they were taken out again. Each bench that starts from an operating point
   now runs on for 10 us (the load step uses the 4 us before its edge) and
   refuses the point if VREF still moves by a tenth of its row's budget.

Model's operating points stopped short of settling
   When the model's block simulations became plain decks, VFILT in the RLDO
   deck came from a parameter, and VREF at the RLDO's operating point moved
   from 1.49999 to 1.50012 V at tt (2.2 V, 27 C). Writing the source as
   1.23701 instead of 1.237010 did the same, because source stepping stops
   anywhere inside the default reltol of 1e-3. The deck's 10 us run-on had
   passed both points, because the 1 F that holds VREF for the AC runs
   also held it through the run-on. With the hold released, VREF moved by
   0.27 mV. In the load-step deck the same looseness started VREF 0.3 mV
   low on the copy with three decoupling units left out, VREF drifted
   through the step, and ``fit_step_pct`` read 18.9 % where it reads
   0.9 %. Both decks now take their operating point at reltol 1e-4, the
   run-on releases the hold, and the bench refuses a step record whose VREF
   moves by more than 2 % of the step's excursion before the step. At tt
   the run-on then reads 0.06 uV and ``fit_step_pct`` 0.68 % (0.72 % from
   the old decks), and the other figures moved by 3e-5 dB or less
   (``signoff sim`` of the model bench, extracted RLDO core, schematic
   elsewhere).

Loop bench searched for its operating point seven times
   Each of the loop bench's six Tian sweeps followed a ``reset``, and every
   ``ac`` after a reset searches for the operating point from the start:
   gmin stepping (which always failed), source stepping and, at ss, the
   150 us transient fallback, seven times a run. The bench took 46 s at tt
   and 94 s at ss, 1.9 V, 0 C, 1.5 mA. It now finds the point once, writes
   it with ``wrnodev`` and hands it to a second run as node-sets, from
   which each sweep converges directly, and it skips gmin stepping. The
   margins moved by at most 0.1 deg and the runs take 18 and 25 s.

Long steps across the EN pulse on the 1 ms ramp
   With the 1 ms ramp stepped at up to 2 us, the EN pulse, a behavioural
   source with 1 ns edges, was crossed in long steps, and at ss, 2.5 V,
   85 C with late VDIG the run ended with VREF at 1.591 V after a peak of
   2.47 V. At 1 us steps the same point gives 1.4996 V with a peak of
   1.577 V, so the 1 ms ramp keeps 1 us. The pulse was also tried as a pwl
   and as a pulse source, whose corners are breakpoints, and both runs
   (trapezoidal and gear) had not finished after 200 s, so it stays a
   behavioural source.

Frame lost with fine steps at rising SCK edges only
   To save time the test-pad bench's sub-ns steps were kept only after the
   rising SCK edges. At tt, 2.5 V, 0 C with the pad precharged to 1.5 V the
   frame then did not load and SEL_VBG never rose, so the steps after the
   falling edges stay.

Gear damps the ripple tone at 5 ns steps
   The whole-chain bench read 46.75 dB of 13.56 MHz rejection with gear
   and 46.45 dB with trapezoidal steps of up to 5 ns at ss, 1.9 V, 0 C,
   1.5 mA, and 46.36 and 46.35 dB with steps of up to 1.25 ns, so gear
   overstates the rejection by 0.4 dB at the bench's step. That bench stays
   trapezoidal, since no edge in it excites the rail's 1 nH, and the
   benches with load or pad edges use gear.

Probes of the aux leaf lost once it was extracted
   The psr bench read MC's saturation margin from the limiter's replica
   MLR and the fold sink's transconductance from MB2, both inside
   ``vref_rldo_aux``. Once that leaf was drawn and simulated as its
   extraction its devices were renumbered and the run stopped on the first
   probe. The bench now carries its own kit replicas of one finger of MC
   and of MSK0 on voltage-controlled copies of their terminals, which load
   nothing, so the two figures no longer depend on device names.

Accuracy and drift accepted the bandgap's low state
   The run-on checked only how far VREF moved, and with the bandgap in its
   low state VREF sits still on the RLDO floor (0.012 mV for sample 110005
   above, against 4.5 mV). Both benches now also refuse a point whose VBG is
   outside 1.17 to 1.31 V, which the low state cannot meet, and run that
   sample or temperature again in the same ngspice run from a 10 us rail
   ramp for 70 us. ``alterparam`` and ``reset`` keep the sample's mismatch.
   The restarted point is read where the run ends and checked over its last
   10 us, and prints nan if it fails again. ``ramp_start`` (accuracy) and
   ``ramp_starts`` (drift, a count) say whether the ramp was used. With the
   old bandgap, sample 110005 at ss and ff, 1.9 V, 0 C then read VBG of
   1.2321 and 1.2336 V and VREF of 1.4977 and 1.4988 V from its ramp. With
   the new bandgap none of the 200 runs of seed 11 at those two points
   needed the ramp (VBG 1.2222 to 1.2464 V), and the row read 1.4775 V at
   mean minus 3 sigma at ss (signoff sim, schematic bandgap, extracted RLDO
   core). A control flag in the bench had to be a shell variable, because
   the vectors made before ``reset`` are gone after it.

Accuracy and drift cost
   The two benches took about 41 CPU-minutes of a sign-off run (360
   accuracy samples at about 4.8 s, 12 drift runs at about 1 minute). Most
   of it is the operating point. The 10 us run-on took steps of 100 ns
   (about 214 iterations) and now takes steps of up to 1 us (about 40).
   ngspice's transient fallback keeps its 60 us but takes steps of 500 ns
   instead of 100 ns, and the accuracy bench skips the first Newton
   iteration, which did not converge on the chain in any run. A 40 us
   fallback left VREF moving by 0.69 mV in the run-on at ss and was not
   kept. Every point, sample and check stays. Paired runs of the old and
   new benches on the same netlist (signoff sim, two runs at a time on a
   shared machine) gave:

   .. list-table:: CPU seconds per run
      :header-rows: 1

      * - Bench, runs
        - Before
        - After
      * - accuracy, 3 samples at the 12 points (two pairs)
        - 5.7 and 7.6
        - 5.0 and 5.1
      * - drift, the 12 points (two pairs)
        - 61.7 and 66.4
        - 52.3 and 50.8

   The accuracy runs needed 1932 Newton iterations each instead of 2521,
   and their VREF agreed within 10 uV. The drift figures agreed to the
   printed digit at all 12 points. What remains is source stepping, 670
   to 1800 iterations where it converges and 3300 to 4800 where it fails
   and the transient fallback runs (mostly at ss). Node-sets on 22 nodes of the
   bias, bandgap and RLDO, an iteration limit (``itl1``) of 300, and a
   transient operating point with a 10 us supply ramp in place of source
   stepping were tried and did not reduce it.

RLDO layout
-----------

MIM bottom plates too close to the channel
   The schematic leaf's capacitor rows first stood on their channel's VSS
   track, as the device rows stand on their body rail. KLayout found 8
   violations of capm.2b_a (1.2 um from a bottom plate to other metal3) and
   Magic 12 of capm.11 (1.34 um from a MIM to unrelated metal3), because
   the merged bottom plates joined the VSS track 0.55 um from the next
   track. The units now stand 1.45 um above their channel's highest track
   and reach the VSS spine on a metal3 strip of their own.

Resistor units resized on a wrong comparison
   When RBN, RCAS, RZ and RSA were split into units for drawing, their
   lengths were set from a comparison that gave the width-specific models
   (res_high_po_0p35, res_xhigh_po_0p35, which Magic extracts) other values
   than the generic models of the same size. In the models that signoff
   loads the two are the same (214.88 kohm for 0.35 by 215 um either way at
   tt and 27 C), so the new lengths made RZ and RSA 12 % low and RBN and
   RCAS 29 % high. RZ sets the VSET floor, which fell under 1.25 V at ff,
   1.9 V, 85 C, 1.5 mA: VREF crossed 1.25 V only 6.3 us after the bias
   core, VBG overshot by 4.1 %, and the whole-chain bench's floor window
   came out empty, which voids the point. The units now have the lengths
   that give the old values in ``signoff sim`` (RZ 4 of 53.02 um, RSA 4 of
   54.27 um, RBN 2 of 44 um, RCAS 2 of 35 um, each within 0.05 %), and the
   same point reads a floor of 1.287 V reached 2.4 us after the bias core.
   RBN and RCAS were later drawn in one piece each (next entry).

Operating-point search overflowed between two res_xhigh_po units
   With RBN and RCAS each split into two res_xhigh_po units, the sign-off
   run voided 14 of its operating points (11 of the 360 accuracy samples,
   2 of the 12 drift runs and one psr point, all at 0 C or ss) with
   "out of range for ^" during source stepping. The kit's res_xhigh_po body
   grows with the voltage across it, so far from the solution its
   incremental conductance falls toward zero, and a node joined only by
   two such bodies is nearly open in the Newton step, which threw it to
   about 1e92 V. The squared voltage term then overflowed. The schematic
   leaf solved at the same points, and replacing any one of the five
   res_xhigh_po in the deck by a linear resistor removed the error, so the
   trajectory and not one device was at fault. RBN (88 um) and RCAS
   (70 um) are now single units, as before the layout, so no node sits
   between two res_xhigh_po bodies, and the accuracy samples, drift runs
   and psr points then all solved (signoff sim at every corner, both RLDO
   leaves extracted). The filter's res_xhigh_po, whose VFILT is also held
   only by it at DC, is the reason the benches already skip gmin stepping.

Gear on the 1 ms rail ramp
   The start-up bench was moved to gear with the other benches that carry
   the rail's 1 nH. At tt, 2.5 V, 0 C on the 1 ms ramp with VDIG 20 us late
   it ended with VREF at 2.89 V, above the 2.5 V rail, with and without
   the EN pulse, which voided the start-up row in the sign-off run. The
   same point with trapezoidal steps reads 1.4984 V. The bench has no edge
   on the rail, so it stays trapezoidal.

Filter resistor thrown into its false solution on the 1 ms ramp
   With trapezoidal steps the next sign-off run still ended three 1 ms
   ramps with late VDIG with VREF at 2.29 to 2.82 V (tt, 1.9 V, 0 C and tt,
   2.5 V, 85 C), and a run of all 96 points with VDIG from a pwl source
   instead of a behavioural one failed at ff, 2.5 V, 0 C. In each, one
   step of about 1 us across an event (VDIG arriving, or the bias core
   starting at a rail of 1.26 V) took VFILT to hundreds of volts and VBG
   to minus hundreds: the kit's res_xhigh_po body falls to a negative
   resistance when about 600 V stands across it, and Newton converged on
   that false branch. With the truncation-error tolerance tightened from 7
   to 1 (``trtol``), which shortens the steps at such events, and VDIG
   from a pwl source whose corners are breakpoints, all 96 points read
   1.4975 to 1.5030 V at 27 s a run, against 24 s before (signoff sim,
   both RLDO leaves extracted). A step limit of 500 ns on the 1 ms ramp
   also mended the two points that were tried.

Highest bias current lifted VREF at ss
   The first OTA line current in ``rldo_psr`` was the most that the bias
   cell gives at any corner (1.36 uA, ff, 2.5 V, 85 C). At ss and 0 C it
   raised the VSET floor, which follows the line's current, into the
   regulating VSET, and VREF read 1.532 to 1.548 V, so one point fell out
   of the bench's 3 % window. With the cell's own 0.81 uA at that corner
   VREF reads 1.5014 V. The bench now uses 1.06 uA, the most that the cell
   gives at 0 C, where the row is at its worst, and VREF reads at most
   1.5039 V at ss and 0 C (signoff sim, extracted leaves).

Flat ripple source spoiled the low-frequency figure
   The Norton source of the OTA line carries its 13.56 MHz ripple current
   at every frequency, so the deck's rejection at 10 kHz read 32.9 dB at
   ff, 1.9 V, 0 C, 1.5 mA, against 51.6 dB without that source. The deck
   prints the 13.56 MHz figure only.
