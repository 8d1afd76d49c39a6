# zarin-vref

zarin-vref is a reference-supply IP for the SKY130 process. It holds the
1.5 V reference (VREF) of a 10-bit SAR ADC on the power die of an
inductively powered neural implant, where the rectified rail (VRECT, 1.9 to
2.5 V) carries 100 mV of 13.56 MHz ripple and is shared through 1 ohm and
1 nH with a digital regulator that steps from 0.4 to 20 mA. A bandgap runs
from VREF itself, a passive RC filter cleans its output, and a reference LDO
(RLDO) whose output stage is a folded flipped voltage follower (FVF) in
g5v0d10v5 devices keeps VREF at least 40 dB clean of the ripple with 2.5 nF
of on-chip decoupling and no external pin. A keyed serial controller on the
1.8 V digital supply drives a break-before-make test mux, which gives a
production tester the bandgap or VREF on a test pad.

```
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
```

The datasheet, with the pins, the test mode and the production test
procedure, is `doc/datasheet.rst`.

## Results

The table below is copied from `build/signoff/zarin_vref/spec/table.md` of
`bash .ci/run` (which runs `make test`, and so `signoff run` on both
configurations) on a clean clone of commit b95fdc3 on 2026-12-23, on 8
cores, with an empty HOME. `signoff/zarin_vref.toml` ended SIGNOFF PASS and
`signoff/vref_rldo.toml` SIGNOFF OPEN, on the one row listed in
`signoff/pending` below. The RLDO core is simulated as its extraction
(`parasitics = "c"`) and every other cell is its schematic with estimated
wire loads, which is why signoff words every status "on the schematic".
The corners are tt, ss and ff over 1.9 and 2.5 V, 0 and 85 C and both ADC
loads. The three planted faults were caught: R3 of the bandgap core drawn
5 % short by the drift row, three of the five decoupling units left out by
the reference-error row, and a one-period break-before-make wait by the
logic bench. The whole CI run took 46 minutes, of which the specification
part took 38 and the faults 7, with `make sim` in another clone sharing the
machine for about 5 minutes. That is longer than the 34 to 36 minutes of
the runs before the bandgap and limiter changes and misses the aim of
about 30 minutes. Most of the time goes to the start-up runs that carry the
controller's gates, the 360 accuracy samples, the whole-chain start-up
runs with ripple and the test-pad runs. The run before it, on 5b4f381,
which differs only in the load-step bench, gave the same table except that
it voided one load-step point, whose operating point had not settled
(`doc/failures.rst`, "Load-step bench refused a settled point").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rail to VREF rejection at 13.56 MHz, extracted RLDO | at least 40 | 45.561 | dB | ff iload=1.5m temp=0 vdd=1.9 | 45.561 | 60.552 | met on the schematic |
| VREF disturbance from the 0.4 to 20 mA digital step, extracted RLDO | at most 0.9 | 0.805 | mV | ss iload=1.5m temp=0 vdd=1.9 | 0.254 | 0.805 | met on the schematic |
| untrimmed VREF at mean plus or minus 3 sigma of fixed-seed mismatch | at least 1.455, at most 1.545 | 1.5302 | V | ff temp=85 vdd=2.5, 3sigma of 30 samples | 1.4753 | 1.5302 | met on the schematic |
| VREF drift over 0 to 85 C, box method | at most 60 | 31.271 | ppm/C | ff iload=0 vdd=2.5 | 20.413 | 31.271 | met on the schematic |
| VREF error from its final value 30 us after a 10 us rail ramp | at most 1 | 0.12932 | % | ss iload=1.5m temp=0 vdd=1.9 | 6.6719e-05 | 0.12932 | met on the schematic |
| rail and VDIG current, test mode off, ADC load excluded | at most 120 | 114.09 | uA | tt temp=85 vdd=2.5 | 87.086 | 114.09 | met on the schematic |
| bandgap voltage at the test pad against the internal node, into 1 Gohm and 50 pF, pad precharged to 0 or 1.5 V | at most 1 | 0.402 | mV | ss temp=85 vdd=1.9 vpad0=0 | 0.262 | 0.402 | met on the schematic |
| whole circuit with ripple and ADC load, 13.56 MHz rejection, typical corner | at least 40 | 46.066 | dB | tt iload=1.5m temp=0 vdd=1.9 | 46.066 | 60.298 | met on the schematic |
| whole circuit with ripple and ADC load, 13.56 MHz rejection, every corner | at least 40 | 45.657 | dB | ff iload=1.5m temp=0 vdd=1.9 | 45.657 | 60.655 | met on the schematic |
| phase margin of the bandgap amplifier loop, test mode idle and VBG with the pad load | at least 45 | 74.41 | deg | ff iload=1.5m temp=85 tmode=0 vdd=2.5 | 74.41 | 76.56 | met on the schematic |
| phase margin of the RLDO outer loop through the OTA | at least 45 | 76.7 | deg | ff iload=0 temp=0 vdd=2.5 | 76.7 | 81.72 | met on the schematic |
| phase margin of the flipped-voltage-follower local loop | at least 45 | 53.75 | deg | ff iload=0 temp=0 vdd=2.5 | 53.75 | 84.4 | met on the schematic |
| VREF after 1 us and 1 ms rail ramps, an EN-low pulse and late VDIG, every self-biased block started | at least 1.455, at most 1.545 | 1.503 | V | ff en_pulse=0 ramp=1u temp=85 vdd=2.5 vdig_delay=0 | 1.4973 | 1.503 | met on the schematic |
| model against extracted transistors on 13.56 MHz rejection | at most 3 | 0.049274 | dB | tt | 0.049274 | 0.049274 | met on the schematic |
| worst VREF error over a long digital-load record, in 10-bit LSB, from the model | at most 0.5 | 0.45591 | LSB | ss | 0.30527 | 0.45591 | met on the schematic |
| failures of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack at slow and fast Liberty with 5% derate | at least 0 | 0.2244 | ns | tt | 0.2244 | 0.2244 | met |
| routing, DRC and antenna violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met |
| rail to VREF rejection at 10 kHz | at least 60 | 47.127 | dB | ss iload=1.5m temp=0 vdd=1.9 | 47.127 | 58.054 | missed on the schematic (stretch) |
| VREF disturbance from a 1 V step on the idle test pad | at most 0.5 | 0.019 | mV | ss temp=0 vdd=1.9 | 0 | 0.019 | met on the schematic (stretch) |

The benches print more than their rows. In the same run: the operating
points of the psr, loadstep and drift benches moved by at most 0.006 mV
over their check (`op_drift_mv`), and those of the accuracy samples by at
most 0.27 mV against their check of 4.5 mV, the fold sink's 13.56 MHz
current was at most 0.15 uA peak-to-peak (`bias_line_ripple_ua`, budget
0.2 uA), MC kept at least 0.75 V over Vdsat (`mc_sat_margin_v`), the FVF
loop crossed over at 0.40 to 0.84 MHz with 21 to 23 dB at DC, and neither
select rose above 0.1 mV while the controller started unreset
(`select_max_v`). The highest VREF in any start-up case was 1.623 V
(`vmax_1v8_v`, ss, 2.5 V, 85 C, 1 ms ramp with the EN pulse and late
VDIG), under the 1.8 V of the devices that VREF supplies.

## Setting up

The project needs the SKY130 PDK at `$PDK_ROOT/sky130A`, ngspice 45, xschem,
Magic, KLayout, Yosys with its built-in `read_slang`, OpenROAD with
OpenROAD-flow-scripts at `$FLOW_HOME`, Icarus Verilog, Python 3 with its
venv module, and the sign-off command `signoff`, which judges every row of
the specification and checks the drawn RLDO core (DRC, LVS, extraction).
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

```
make sim     # whole chain at typical: VREF, settling and 13.56 MHz rejection
make test    # what CI runs: netlists, layout, project tests, signoff run, pending list
```

`make test` installs pytest and numpy into its own environment under
`build/`. `bash .ci/run` installs make, Icarus Verilog and Python's venv
module and then runs `make test`. Outside CI, `make crossings` runs the
blocks' shortest benches and the chain's rejection, load-step and settling
benches at the crossings of the ranges, `make extra` runs the ADC load step
at every corner and the rejection by band at typical, and `make curves`
runs the datasheet's sweeps and waveforms and draws them with matplotlib
from its own environment. `make plot` redraws the layout picture with
KLayout's Python module (`PYTHON_EXE`).

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/*.sch` | leaf cells, xschem schematics edited directly |
| `layout/` | Magic script of the two RLDO leaves (`make layout`) and their picture (`make plot`, needs KLayout's Python module) |
| `spice/zarin_vref.spice`, `spice/vref_analog.spice`, `spice/vref_rldo.spice` | top level with the controller, the analog level below it, and the RLDO joining its two drawn leaves |
| `benches/*.sp`, `benches/loop.py`, `benches/model.py`, `benches/flow.sh`, `benches/logic.sh` | sign-off benches, one per bench name of the limits, and the benches of `benches/crossings.toml`, `benches/extra.toml` and `benches/curves.toml` |
| `rtl/`, `tb/` | test-mode controller and its Icarus testbenches |
| `model/`, `benches/model_tb.sv` | real-number SystemVerilog model of the blocks and its testbenches |
| `benches/model/` | block decks that the `model` bench fits the model to |
| `benches/blocks/` | block benches used while designing, with their own configurations (`testctl.toml` runs the controller's gate-level netlist) |
| `tools/tian.py` | loop gain by Tian's double injection on any netlist |
| `tools/vectfit.py`, `tools/waveform.py` | rational fits of frequency responses, and the measurements on the model's records |
| `flow/` | the controller's Yosys script, OpenROAD flow configuration, timing constraints and the checks of its routed database |
| `tools/verilog_to_spice.py` | gate-level Verilog to a SPICE subcircuit of the kit's standard cells |
| `tools/flow_figures.py` | worst slack and violation count of the flow bench from its timing and routing results |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | project tests, test cases and planted faults |
| `doc/` | datasheet and its curves (`doc/curves.py`, `make curves`), design review, design failures |

## RLDO layout

![RLDO leaves](doc/vref_rldo_core.png)

The RLDO is drawn as its two leaves, `vref_rldo_core` (OTA, compensation
capacitor and FVF stage, left in the picture) and `vref_rldo_aux` (bias
lines, VSET floor, limiter, enable pull-downs, sense filter and divider,
right). One Magic script, `layout/vref_rldo.tcl`, draws both with the kit's
own device generators and one set of placing and routing procedures. The
leaves are kept apart rather than merged into one `vref_rldo` cell because
the loop bench breaks the outer and FVF loops at the core's ports VSET and
G, which keeps the limiter and floor on the load side of both cuts, and
`spice/vref_rldo.spice` joins the leaves unchanged.

Each row of devices drops its terminals on metal2 to metal3 tracks in a
channel below it, and nets shared between channels run on metal4 along the
left edge of each leaf, where the ports are labelled. In the core, the OTA
input pair is a cross-coupled quad with a dummy at each end of both rows,
and the load and mirror pairs are ABBA rows. MC sits in its own n-well tied
to VREF. The pass device is 10 units of 400/2.5 um in rows of four, with
every drain finger strapped to VREF, and CC is 14 units of 30 by 30 um.

In the schematic leaf, the divider is one row of 42 res_high_po units of
0.69 by 61 um in one orientation, with a dummy at each end tied to the guard
ring. The 7 units above VFB sit at the 3rd, 9th, 15th, 21st, 26th, 32nd
and 38th of the 40 places among the 33 below it. Each segment runs in series
from left to right with joins at alternate ends, on metal3 tracks above and
below the row. The mirrors of the OTA line stand in one row around their
diode MO0, and MLR, MSB1 and MSB2 have their own n-wells tied to VREF.
Capacitor units stand 1.45 um clear of their channel with the VSS bottom
plates merged on metal3.

Sizes that could not be drawn as they were simulated were changed in the
schematic as follows. Magic extracts the width-specific resistor models,
so the schematic uses them too. RZ and RSA are split into four series
units of about 54 um, joined on metal1, whose lengths keep the old values
in `signoff sim` at tt and 27 C. RBN and RCAS stay in one piece each,
because a node between two res_xhigh_po bodies made the operating-point
search overflow (`doc/failures.rst`). The divider units are 0.69 by 61 um,
a width that the generator draws, which halves the divider's current.

| Device | Was | Drawn | Value |
|---|---|---|---|
| RBN | res_xhigh_po 0.35/88 um | res_xhigh_po_0p35, L 88 um | 649 kohm |
| RCAS | res_xhigh_po 0.35/70 um | res_xhigh_po_0p35, L 70 um | 516 kohm |
| RZ | res_high_po 0.35/215 um | 4 units of res_high_po_0p35, L 53.02 um | 215 kohm |
| RSA | res_high_po 0.35/220 um | 4 units of res_high_po_0p35, L 54.27 um | 220 kohm |
| RD1 to RD40 | res_high_po 1/44 um | res_high_po_0p69, L 61 um | 30.4 kohm each, 1.23 uA at 1.5 V |
| CBN, CCAS | 32 by 32 um | 2 units of 30 by 17 um | 2.076 pF against 2.072 pF |
| CSA | 70.7 by 70.7 um | 6 units of 30 by 27.55 um | 10.049 pF against 10.051 pF |
| CW1, CW2, CW4 | wire estimates | removed | |

`signoff/vref_rldo.toml` judges both leaves on their extraction
(`parasitics = "c"`), with `benches/rldo_psr.sp` feeding them from sources.
The figures below are from `signoff run signoff/vref_rldo.toml` on commit
7fb5d22, which ended SIGNOFF PASS in 27 s on the shared 8-core machine
(89 s of CPU).

| Check | vref_rldo_core | vref_rldo_aux |
|---|---|---|
| drc | no violation in the KLayout deck or in Magic's full rules | no violation |
| lvs | 41 devices and 14 ports match | 89 devices and 15 ports match |
| pex | 5391 fF of wiring capacitance | 1496 fF |
| area | 85413 um2 (326 by 262 um) | 49347 um2 (183 by 269 um) |

The row `rldo_rejection_13m56` reads 45.61 dB at worst (ff, 1.9 V, 0 C,
1.5 mA) and 60.94 dB at best, against at least 40 dB, and MC's well tied to
VRECT is caught by lvs. The bench feeds the rail through 1 ohm and 1 nH with
the neighbour's 20 mA, ENR and ENRB through the level shifter's output
resistance, IB_OTA from a Norton source with the bias cell's current,
output resistance and 13.56 MHz ripple current, and VFILT from a source at
VBG through the filter's devices. VREF carries the decoupling as the kit's
devices and the ADC load. The source values come from
`benches/blocks/vref_rldo_sources.sp`, and the deck gives the reasons for
each.

## Design notes

The RLDO is split into two drawn leaves, `vref_rldo_core` (OTA,
compensation capacitor and FVF stage) and `vref_rldo_aux` (bias lines,
VSET floor, limiter, enable pull-downs, sense filter and divider), joined
in `spice/vref_rldo.spice`. The OTA's tail carries 3.7 uA and its output
mirror is 1:2, so each output branch carries 0.93 uA. The pass device MP
is 4000/2.5 um, mirrored 1:16 from the diode MD (200/2 um) on the pass
gate. A sense copy of MD at half its size (97/2 um), mirrored 2:1 into the
fold, feeds the fold sink, so MC keeps most of its current at full load
while that positive feedback stays 3 % under a loop gain of 1. MC sits in
its own n-well tied to VREF. The fold sink, its cascode and the
VSET floor take their current from the OTA's bias line through one RC filter
each, so the fold works as soon as the bias core starts. The limiter is the
start-up and slew path of the pass device. A 1:25 replica of MC, mirrored
six times against a reference from the OTA line, trips it when MC falls to
about 43 % of its idle current, and a 1.8 pF capacitor from VREF to the
replica's diode makes it trip within about 100 ns of a fast drop. It then
pulls the pass gate down with about 95 uA, and a mirror of its drive,
supplied from VREF, charges the sense filter with twice that drive's
current, so that the adaptive sink takes the load over when the limiter
releases. The sense filter's resistor is res_high_po, because res_xhigh_po
gave a false operating point with that mirror on its node.
The bandgap's zero-TC output is 1.2370 V at tt and 27 C, and the divider
(7 over 33 equal units) sets VREF to 1.2121 times VFILT.

The filter between the bandgap and the RLDO is res_xhigh_po, as the
specification names it, with four 30 by 30 um cap_mim_m3_1 units (about
315 kohm and 7.3 pF). Its block bench gives a time constant of 2.29 us at
tt and 2.96 us at ss with high resistance and capacitance. ngspice gives
res_xhigh_po no thermal noise, so the filter's noise is stated from kT/C
(about 24 uV rms) and not from the bench, which reads only the resistor
heads. The filter carries no DC current, so the lost temperature
coefficient of res_xhigh_po does not matter.

Benches that start from an operating point give ngspice a node-set guess of
the started chain and print nan when VREF is out of range. Where ngspice
reaches that point only through its transient fallback (at ss), the bench
runs on for 10 us and refuses the point if VREF still moves by a tenth of
its row's budget (`op_drift_mv`). The accuracy and drift benches also
refuse a point whose VBG lies outside 1.17 to 1.31 V, because source
stepping can end with the bandgap in its low state (VBG near 0.45 V, VREF on
the RLDO floor), and start that sample or temperature again from a 10 us
rail ramp in the same ngspice run, so a sample keeps its mismatch
(`ramp_start`, `ramp_starts`). The chain's own start-up from a dead rail
is judged by the `ramps` and `system` benches. The `testpad` and `iq`
benches, which carry the controller's gates, start from a 10 us rail ramp
instead, because the operating point of the whole top failed in gmin and
source stepping at one point and ngspice's transient fallback never
finished there.

## Rejection by band

`signoff sim benches/extra.toml bands --corner tt --at iload=1.5m` (`make
extra`, 2026-12-23, commit 39df9db, both RLDO leaves extracted, other cells
schematic, tt, 2.2 V, 27 C, 1.5 mA) takes the outer loop out by holding
VSET with 1 F, and then the FVF loop as well by holding the pass gate to
the rail. The rail-to-VREF rejection in dB:

| Frequency | Whole chain | VSET held | VSET and pass gate held |
|---|---|---|---|
| 1 kHz | 68.0 | 39.6 | 21.2 |
| 10 kHz | 52.4 | 39.6 | 21.4 |
| 30 kHz | 43.8 | 39.2 | 22.2 |
| 100 kHz | 38.1 | 37.9 | 27.1 |
| 300 kHz | 38.5 | 37.3 | 35.5 |
| 1 MHz | 36.1 | 38.4 | 45.8 |
| 3 MHz | 40.5 | 40.6 | 54.3 |
| 13.56 MHz | 47.1 | 47.1 | 59.6 |
| 30 MHz | 53.0 | 53.0 | 60.2 |
| 100 MHz | 59.7 | 59.7 | 60.4 |

The outer loop sets the rejection below about 30 kHz. From there to about
300 kHz the FVF loop absorbs the current that the rail pushes through MP
(11 to 17 dB better than with the loop taken out between 30 and 100 kHz).
Above about 1 MHz the 2.5 nF decoupling sets the level, and what reaches
VREF there is the pass gate's imperfect tracking of the rail: with the gate
tied to the rail the rejection at 13.56 MHz would be 59.6 dB instead of
47.1 dB. The lowest figures, 36 to 38 dB from 100 kHz to 1 MHz, are where
the FVF loop runs out and the decoupling has not yet taken over, and they
set the load step.

## ADC load switched on and off

`signoff sim benches/extra.toml adcstep` at each corner (`make extra`,
2026-12-23, commit 39df9db, both RLDO leaves extracted, other cells
schematic) switches the ADC's 1.5 mA onto VREF with a 1 ns edge, holds it
40 us and switches it off, with the neighbour at 20 mA. Recovery is the
time until VREF stays within 0.73 mV (half an LSB) of its settled value.

| Corner | Dip | Recovery | Overshoot | Recovery |
|---|---|---|---|---|
| tt, 2.2 V, 27 C | 108.1 mV | 12.4 us | 69.4 mV | 9.8 us |
| ss, 1.9 V, 0 C | 110.4 mV | 13.5 us | 76.5 mV | 12.3 us |
| ff, 2.5 V, 85 C | 110.2 mV | 10.9 us | 65.8 mV | 7.8 us |

The dip is held by the limiter, which trips within about 100 ns and pulls
the pass gate with about 95 uA. After it releases, MC stays short of its
current until the sense filter has settled, the OTA winds VSET up by about
14 mV at ss meanwhile, and VFILT carries the bandgap's response to the dip,
which together set the recovery. The overshoot is over in about 150 ns, as
1.5 mA charges 2.5 nF at 0.6 V/us, before the pass gate can rise. With the
aux leaf as its schematic the dip at ss is 100.6 mV, so the wiring of the
drawn limiter adds about 10 mV. Neither figure reaches the aim of well
under 100 mV and about 10 us. Both stay listed in `signoff/pending` after
the recorded attempts in `doc/failures.rst`.

## Start-up

The `system` bench of the sign-off run above prints the start-up figures.
VREF reaches 1.25 V 1.6 to 4.0 us after the bias core starts and sits at
1.27 to 1.43 V until the bandgap takes over. Three points at ff and 1.9 V
sit under 1.30 V, and three with the 1.5 mA load take 3.0 to 4.0 us. The
bandgap starts on that floor with a current-limited kick, its load mirror
held at its bias while the kick runs and its output gate coupled to VREF,
so VBG no longer follows VREF up while it ramps. The kick stays on until VBG
itself reaches 0.62 to 0.74 V, where the core's error signal is several mV
above the amplifier's offset. VBG overshoots by 0.44 to
1.37 % (worst at ff, 2.5 V, 0 C, no load), when VREF turns upward near its
floor faster than the bandgap loop can follow. Settling stays at 0.13 % or
less. The floor and the overshoot miss the aims of 1.30 to 1.45 V within
about 3 us and of at most 1 %, and are listed in `signoff/pending` after
the recorded attempts.

## Crossings of the ranges

`make crossings` (2026-12-23, commit 39df9db, both RLDO leaves extracted,
other cells schematic, outside CI) runs the blocks' shortest benches and
the chain's `psr`, `loadstep` and `system` benches at both ADC loads at the
crossings that the sign-off corners leave out: ss at 0 C and 2.5 V, ff at
85 C and 1.9 V, ff transistors with high resistance and capacitance, and
ss transistors with low resistance and capacitance (both at 1.9 V, the
first at 85 C and the second at 0 C). Every block worked and every row
that these benches carry was met:

| Crossing | 13.56 MHz rejection | Load step | Settling | Floor delay with 1.5 mA | Floor | VBG overshoot |
|---|---|---|---|---|---|---|
| ss, 0 C, 2.5 V | 47.5 dB | 0.476 mV | 0.03 % | 2.2 us | 1.35 to 1.43 V | 1.13 % |
| ff, 85 C, 1.9 V | 45.6 dB | 0.770 mV | 0.001 % | 2.4 us | 1.27 to 1.29 V | 2.10 % |
| ff, high R and C, 85 C, 1.9 V | 46.2 dB | 0.835 mV | 0.04 % | 3.9 us | 1.24 to 1.26 V | 2.83 % |
| ss, low R and C, 0 C, 1.9 V | 45.8 dB | 0.743 mV | 0.001 % | 2.3 us | 1.36 to 1.41 V | 1.78 % |

The figures are the worse of the two loads, and the rejection is the `psr`
bench's. The filter's time constant ranged from 1.72 to 2.96 us, the bias
started by 2.12 V of rail in the slowest case, and the test mux's error at
the pad stayed within 0.54 mV. The load step at ff with high resistance and
capacitance leaves 7 % of margin. The floor there is lowest and slowest
and the bandgap overshoots most, which the start-up items in
`signoff/pending` already cover.

## Test-mode controller implementation

`flow/synth.tcl` synthesises `rtl/vref_testctl.sv` with Yosys
(`read_slang`) onto sky130_fd_sc_hd at the typical Liberty corner. The
result is 52 cells of 760 um2, of which 22 are `dfrtp_1` flip-flops
whose asynchronous clear is EN and POR_N combined. `benches/flow.sh` takes
that netlist through the kit's stock OpenROAD flow (sky130hd, a 60 by
60 um die, `CORNERS = slow fast`) to the final database, then times the
routed database in OpenSTA with each corner loaded on its own and checks
its routing. It prints `worst_slack_ns`, the least setup, hold, recovery
or removal slack of either corner, and `violations`, the sum of routing
DRC markers, antenna violations and unrouted nets. Its work folder is
`$SIGNOFF_DIR/flow`, or a temporary folder outside the project that is
removed after a clean run.

| Constraint | Value |
|---|---|
| SCK period | 50 ns (20 MHz), only rising edges are used |
| SDI, EN, POR_N at the pins | change 5 to 20 ns after a rising SCK edge, so 30 ns of setup and 5 ns of hold |
| SEL_VBG, SEL_VREF | settle within one SCK period into 10 fF |
| input drive | sky130_fd_sc_hd__buf_2 on every input |
| derate | 0.95 early and 1.05 late, on cell and net delays |
| slow corner | ss_100C_1v60 Liberty, maximum RC (`rules.openrcx.sky130A.max.calibre`) |
| fast corner | ff_n40C_1v95 Liberty, minimum RC (`rules.openrcx.sky130A.min.calibre`) |

The two Liberty corners cover VDIG from 1.6 to 1.95 V over 0 to 85 C.
Recovery and removal time the rising edge of EN and POR_N against SCK, so
the tester must release EN between 5 ns after one rising SCK edge and
30 ns before the next. The flow repairs hold at both corners with a
margin of 0.1 ns.

`bash benches/flow.sh` on this machine (2 cores, 80 to 85 s, of which the
flow takes about 75 s) gave the slack below in ns, with no DRC marker, no
antenna violation and no unrouted net, so `worst_slack_ns = 0.2244` and
`violations = 0`.

| Corner | Setup | Hold | Recovery | Removal | Output setup | Output hold |
|---|---|---|---|---|---|---|
| slow | 29.92 | 0.726 | 29.53 | 4.650 | 47.85 | 1.673 |
| fast | 30.01 | 0.224 | 29.79 | 4.935 | 49.26 | 0.572 |

Setup is set by the 20 ns of input delay, and the register-to-register
paths alone would leave about 48 ns. The same script with SCK tightened
to 1.2 ns printed a worst slack of −1.93 ns.

### Gate-level netlist

`make netlist` also writes `build/netlist/vref_testctl.spice` from the same
Yosys script. `tools/verilog_to_spice.py` turns the gate-level Verilog into
`.subckt vref_testctl SCK SDI EN POR_N SEL_VBG SEL_VREF VDIG VSS`, with each
cell's pins in the order of the kit's own subcircuit and VPWR and VPB on
VDIG, VGND and VNB on VSS. An unknown cell, an unconnected input, a
constant or a line that it cannot read stops it. signoff supplies the
kit's subcircuit of every sky130_fd_sc_hd cell that a deck or a listed
netlist instantiates, so only `vref_testctl` itself needs to be listed.

`benches/blocks/vref_testctl_frame.sp` (`signoff sim
benches/blocks/testctl.toml frame`) powers the netlist from VDIG, clocks a
VBG frame (0xA5, 1, 0xE) into it at 20 MHz through 50 ohm sources with
2 ns edges, then three more SCK edges. At every corner SEL_VBG stayed at
0 V through the break-before-make gap and rose to VDIG after the third
edge, and SEL_VREF stayed at 0 V.

| Corner | VDIG | SEL_VBG after the third SCK edge | Run time |
|---|---|---|---|
| tt | 1.8 V | 0.53 ns | 148 s |
| ss | 1.6 V | 1.00 ns | 134 s |
| ff | 1.95 V | 0.32 ns | 141 s |

Each run covers 1.3 us at a 0.1 ns step. With a 1 ns step at tt the
`active` register missed its load on the third edge and SEL_VBG never
rose, so a switching copy needs a fine step. At tt an idle copy (EN high,
SCK and SDI low) added 87 s to a 100 us transient at 10 ns steps, which
took 1.2 s without it. That run made 20,310 Newton iterations, so the
netlist costs about 4.3 ms for each iteration.
## Real-number model

The SystemVerilog model in `model/` carries the chain at its operating
point, with one module for each block. It is linear about the operating
point of its block simulations, so it is meant for steady operation and not
for start-up. Every parameter is written by the `model` bench into a package
`vref_fit` in its run folder, and the remaining numbers are design values:
the corner's rail, 100 mV peak-to-peak of 13.56 MHz ripple on the source,
1 ohm and 1 nH to the shared node, the neighbour's 0.4 and 20 mA, and the
ADC's 1.5 mA.

| Module | Contents | Parameters from |
|---|---|---|
| `vref_bias_model` | start-up delay after EN, bias currents and the bias cell's rail current | `bias.sp`, a transient of the bias cell with ENR stepped |
| `vref_bandgap_model` | VBG(T) = VBG0 + TC1 (T - T0) + TC2 (T - T0)^2 through the operating point, its response to VREF and to the rail (through its bias current), its output resistance | `bandgap.sp`, a DC sweep of temperature, two AC runs and an AC current into VBG |
| `vref_filter_model` | R and C, with the current of the RLDO's reference input injected into VFILT | `filter.sp`, an AC run of the filter alone |
| `vref_rldo_model` | output current as a Norton source: shared poles, direct and capacitive terms from the rail, VREF and VFILT, which hold the outer loop (the low poles) and the FVF loop (those near and above 1 MHz); the reference input's gate capacitances to the rail, VREF and VFILT | `rldo.sp`, three AC runs with VREF held by 1 F |
| `vref_decap_model` | C behind its series R | `decap.sp`, an AC run of the decoupling |
| `zarin_vref_model` | the blocks joined, the rail with its ripple, the neighbour's load and the ADC's load | design values |
| `vref_poles` | a fitted response: shared poles, direct and capacitive terms | used by the bandgap and the RLDO |

The block simulations are plain ngspice decks in `benches/model/`, which
`benches/model.py` runs one after the other and fits. Each deck starts with
its title line and includes the corner's header and cells
(`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, filled in by the script), and the
RLDO's decks also include `spice/vref_rldo.spice`. The values that a deck
takes from the decks before it come from `inputs.spice`, which the script
writes into its run folder as `.param` lines:

| Parameter | Value | Used by |
|---|---|---|
| `vbg_op` | VBG at the operating point of `bandgap.sp` | `filter.sp`, and VFILT in `rldo.sp` and `step.sp` |
| `ibandgap` | the bandgap's supply current from `bandgap.sp` | `rldo.sp`, `step.sp` |
| `iload` | the ADC's 1.5 mA | `rldo.sp`, `step.sp` |
| `vref_op` | VREF at the operating point of `rldo.sp` | `decap.sp` |
| `step_time`, `load_step`, `step_stop` | the 10 uA ADC load step at 2 us and the 12 us run, as in `model_step_tb` | `step.sp` |

A deck prints its single values as `name = value` lines and writes its
sweeps and records with `wrdata`. The bench stops on any ngspice error, on
a value that is missing, printed twice, not a number or not finite, on a
record that was not written, and on a block outside its operating window
(a bias cell that did not start by 13 us, VBG outside 1.0 to 1.4 V, VREF
more than 3 % from 1.5 V in `rldo.sp` or at the start of `step.sp`). VREF
must also stay put after its operating point, within 0.1 mV over a 10 us
run-on in `rldo.sp` and within 2 % of the step's excursion before the step
in `step.sp`. Both decks take their operating point at a reltol of 1e-4,
because at the default source stepping can stop with VREF 0.3 mV from
where it settles. Where a block that loads a bias output is left out of a deck,
its input diode takes that output at its own size (XMO0 of `vref_rldo_aux`
on IB_OTA, XM8 of `vref_bandgap` on IB_BG). A project test holds each of
them to its schematic device. The filled decks (`NAME.cir`), their logs
and records stay in the run folder with the bench's `.spiceinit`, so
`ngspice -b NAME.cir` there reruns one block alone.

The RLDO's and the bandgap's responses are rational fits by vector fitting,
with poles shared by the inputs of a block. The RLDO is fitted from 10 Hz to
200 MHz. The bandgap is fitted up to 5 MHz, above which the filter takes its
output 37 dB down or more. The reference input's capacitances are fitted
from 10 kHz to 1 MHz, where VFILT still reaches VREF through the outer loop.
Each state is discretised exactly for inputs that are linear over a step
(first-order hold), which keeps the modal terms of a response in phase with
its direct terms. Every block updates at a fixed step of 1 ns, 74 steps a
ripple period, so the neighbour's 1 ns edge takes one step. All blocks
update on the same clock edge and see one another's outputs of the step
before.

The model runs in Icarus Verilog (`iverilog -g2012`, `vvp`) on three
testbenches in `benches/model_tb.sv`:

| Testbench | Stimulus | Result |
|---|---|---|
| `model_step_tb` | the RLDO and decoupling models alone with VFILT held, the ADC's load stepped by 10 uA | compared with the same step on the transistors (`step.sp`), as the worst misfit relative to the largest excursion (`fit_step_pct`) |
| `model_psr_tb` | the whole model, ripple on the source, neighbour at 20 mA, 10 us of settling and 20 us of record | rejection from VRECT to VREF at 13.56 MHz, by least squares against the tone with an offset and a drift (`model_rej_13m56_db`) |
| `model_record_tb` | ripple, the neighbour's load and the SAR's charge, 100 us of settling and 10 ms of record | VREF at every bit decision and its mean over the record |

The neighbour's load starts at 20 mA, where the operating point was taken,
and alternates between 20 and 0.4 mA with 1 ns edges. Each level is held for
a whole number of ns drawn uniformly from 1 to 20 us by `$dist_uniform` with
seed 1. The SAR converts at 100 kS/s: 1 us of tracking, then ten bit periods
of 0.9 us. Its DAC is binary with 1 pF in all, and each trial draws, at the
start of its bit period, the charge that takes its capacitor's bottom plate
from VSS to VREF (0.75 pC for the first trial). The top plate's move is left
out. VREF is sampled at the end of each bit period, where the comparator
decides. `ref_error_lsb` is the largest deviation of these 10000 samples from
the mean of VREF over the record, in LSB of 1.5 V / 1024.

`psr_error_db` compares `model_rej_13m56_db` with the whole chain's
rejection at 13.56 MHz, which the bench takes by running the `psr` bench's
own deck at the corner's rail and temperature with the 1.5 mA ADC load. At
typical the RLDO core in that run, as in the block runs, is its extraction.

### Results

The `model` bench of the full sign-off run described under Results above,
one corner a run. The RLDO core is its extraction and the other cells are
schematics.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| `psr_error_db` | 0.056 | 0.031 | 0.050 | at most 3, at tt |
| `ref_error_lsb` | 0.332 | 0.455 | 0.307 | at most 0.5 |
| `model_rej_13m56_db` | 47.03 | 46.29 | 47.22 | |
| `chain_rej_13m56_db` | 47.08 | 46.32 | 47.27 | |
| `ref_error_mv` | 0.486 | 0.667 | 0.450 | |
| `fit_rail_db`, `fit_zout_db`, `fit_reference_db` | 0.03, 0.06, 0.10 | 0.14, 0.07, 0.39 | 0.03, 0.08, 0.11 | |
| `fit_bandgap_db`, `fit_vbg_uv` | 0.21, 18 | 0.17, 34 | 0.31, 30 | |
| `fit_pin_db` | 2.10 | 2.41 | 1.85 | |
| `fit_step_pct` | 0.81 | 0.86 | 2.13 | |
| RLDO poles | 8 | 6 | 8 | |
| run time | 1 min 59 s | 2 min 7 s | 2 min 3 s | |

The reference error is met at every corner with the 2.5 nF of decoupling.
With the earlier 2 nF it was 0.511 LSB at ss, 1.9 V, 0 C (0.379 at tt,
0.358 at ff). The worst decisions fall where a dip from the neighbour's
edge meets a ripple peak, and 44.3 dB of rejection at 13.56 MHz then left
0.30 mV of ripple against the 0.25 mV of the budget.

The planted fault `tests/faults/decap_units_left_out.patch` leaves three of
the five gate-capacitor units out of `vref_decap`, which keeps about 1.3 nF
of decoupling. The model's parameters follow it, and in a `signoff sim` of
the patched copy `ref_error_lsb` rose to 0.537 at tt and 0.522 at ff, both
over the limit. The sign-off run's fault check reran the model at every
corner on the patched copy and the row failed at all three, from 0.522 to
0.642 LSB (worst at ss).

### Limits of the model

- The model is linear about its operating point. A 100 uA load step
  already leaves 6.5 % of misfit against the transistors, where 10 uA
  leaves 0.8 %.
- Start-up is not modelled. The enable only delays `ready` by the bias
  core's start-up time.
- The IP's rail current is held at its operating value.
- The reference input's capacitances miss its measured currents by up to
  2.4 dB inside their band, mostly in the VREF term near 1 MHz. Without them
  the model's rejection at 10 kHz would be about 4 dB too high at typical.
- The project tests of `tools/vectfit.py` and `tools/waveform.py` import
  numpy.
