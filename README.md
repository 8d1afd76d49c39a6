# zarin-vref

zarin-vref is a reference-supply IP for the SKY130 process. It holds the
1.5 V reference (VREF) of a 10-bit SAR ADC on the power die of an
inductively powered neural implant, where the rectified rail (VRECT, 1.9 to
2.5 V) carries 100 mV of 13.56 MHz ripple and is shared through 1 ohm and
1 nH with a digital regulator that steps from 0.4 to 20 mA. A bandgap runs
from VREF itself, a passive RC filter cleans its output, and a reference LDO
(RLDO) whose output stage is a folded flipped voltage follower (FVF) in
g5v0d10v5 devices keeps VREF at least 40 dB clean of the ripple with about
2 nF of on-chip decoupling and no external pin. A break-before-make test mux
gives a production tester the bandgap or VREF on a test pad.

```
 VRECT ──┬──────────────┬──────────────────────┬──────────────┐
         │              │                      │              │
   ┌─────┴─────┐  ┌─────┴──────┐         ┌─────┴──────┐  ┌────┴───────┐
EN─┤vref_lshift├ENR┤ vref_bias  ├─IB_*──► │ vref_rldo  │  │vref_testmux├── TPAD
   │ + VDIG POR│  │ peaking +  │         │ OTA, folded├──┼── VREF ────┤
   └───────────┘  │ start-up   │         │ FVF, floor │  │            │
                  └────────────┘         └──▲────┬────┘  └──▲─────▲───┘
                                            │VFILT│VREF      │VBG  │SELR_*
                  ┌────────────┐ VBG ┌──────┴┐    │   ┌─────┴─┐  ┌┴───────────┐
        VREF ────►│vref_bandgap├────►│vref_  │    └──►│vref_  │  │vref_lshift │×2
                  │ 1:8 pnp +  │     │filter │        │decap  │  └─▲──────────┘
                  │ Miller amp │     └───────┘        └───────┘    │SEL_VBG, SEL_VREF
                  └────────────┘                                   │ (VDIG logic)
```

## Results

The table below is copied from `build/signoff/zarin_vref/spec/table.md` of `signoff run signoff/zarin_vref.toml` on 2026-12-21 at the commit before the one that added it. Every figure comes from the schematic netlists (no block is drawn yet), at the tt, ss and ff corners over 1.9 and 2.5 V, 0 and 85 C and both ADC loads. The verdict was SIGNOFF OPEN: the misses are listed in `signoff/pending`. The run took 21 minutes on 8 cores (154 CPU-minutes), so a 2-core machine needs about 80 minutes.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| rail to VREF rejection at 13.56 MHz, extracted RLDO | at least 40 | 46.395 | dB | ff iload=1.5m temp=85 vdd=1.9 | met on the schematic |
| VREF disturbance from the 0.4 to 20 mA digital step, extracted RLDO | at most 0.9 | 2.002 | mV | ss iload=1.5m temp=0 vdd=1.9 | missed on the schematic |
| untrimmed VREF at mean plus or minus 3 sigma of fixed-seed mismatch | at least 1.455, at most 1.545 | 1.5283 | V | ff temp=85 vdd=2.5, 3sigma of 30 samples | met on the schematic |
| VREF drift over 0 to 85 C, box method | at most 60 | 30.964 | ppm/C | ff iload=1.5m vdd=1.9 | met on the schematic |
| VREF error from its final value 30 us after a 10 us rail ramp | at most 1 | 14.616 | % | ss iload=1.5m temp=0 vdd=1.9 | missed on the schematic |
| rail and VDIG current, test mode off, ADC load excluded | at most 120 | 92.145 | uA | tt temp=85 vdd=2.5 | met on the schematic |
| bandgap voltage at the test pad against the internal node, into 1 Gohm and 50 pF, pad precharged to 0 or 1.5 V | at most 1 | 0.404 | mV | ss temp=85 vdd=1.9 vpad0=0 | met on the schematic |
| whole circuit with ripple and ADC load, 13.56 MHz rejection, typical corner | at least 40 | 46.269 | dB | tt iload=1.5m temp=85 vdd=1.9 | met on the schematic |
| whole circuit with ripple and ADC load, 13.56 MHz rejection, every corner | at least 40 | 45.875 | dB | ff iload=1.5m temp=85 vdd=1.9 | met on the schematic |
| phase margin of the bandgap amplifier loop, test mode idle and VBG with the pad load | at least 45 | 90.03 | deg | ff iload=1.5m temp=85 tmode=0 vdd=1.9 | met on the schematic |
| phase margin of the RLDO outer loop through the OTA | at least 45 | 67.05 | deg | ss iload=1.5m temp=0 vdd=1.9 | met on the schematic |
| phase margin of the flipped-voltage-follower local loop | at least 45 | 46.15 | deg | ff iload=0 temp=0 vdd=2.5 | met on the schematic |
| VREF after 1 us and 1 ms rail ramps, an EN-low pulse and late VDIG, every self-biased block started | at least 1.455, at most 1.545 | 1.4971 | V | ss en_pulse=0 ramp=1u temp=0 vdd=1.9 vdig_delay=0 | met on the schematic |
| model against extracted transistors on 13.56 MHz rejection | at most 3 |  | dB |  | not measured |
| worst VREF error over a long digital-load record, in 10-bit LSB, from the model | at most 0.5 |  | LSB |  | not measured |
| failures of the self-checking bench around the model | at most 0 |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  | not measured |
| worst setup or hold slack at slow and fast Liberty with 5% derate | at least 0 |  | ns |  | not measured |
| routing, DRC and antenna violations of the routed controller | at most 0 |  |  |  | not measured |
| rail to VREF rejection at 10 kHz | at least 60 | 39.654 | dB | ss iload=1.5m temp=0 vdd=1.9 | missed on the schematic (stretch, gates nothing) |
| VREF disturbance from a 1 V step on the idle test pad | at most 0.5 | 0.002 | mV | ss temp=85 vdd=1.9 | met on the schematic (stretch) |

Rows marked not measured belong to the real-number model, the test-mode
controller and its flow, which are not built yet. The planted fault (R3 of
the bandgap core drawn 5 % short) was caught by the drift row in the same run.

## Setting up

The project needs the SKY130 PDK at `$PDK_ROOT/sky130A`, ngspice 45, xschem,
Magic, KLayout, Python 3 with its venv module, and the sign-off command
`signoff`, which judges every row of the specification and checks the drawn
RLDO core (DRC, LVS, extraction). Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

```
make sim     # whole chain at typical: VREF, settling and 13.56 MHz rejection
make test    # what CI runs: netlists, layout, project tests, signoff run, pending list
```

`make test` installs pytest into its own environment under `build/`.
`bash .ci/run` installs make and Python's venv module and then runs
`make test`. Outside CI, `make crossings` runs the blocks' shortest benches
and the chain's rejection, load-step and settling benches at the crossings
of the ranges, and `make extra` runs the ADC load step at every corner and
the rejection by band at typical. `make plot` redraws the layout picture
with KLayout's Python module (`PYTHON_EXE`).

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/*.sch` | leaf cells, xschem schematics edited directly |
| `layout/` | Magic script of the RLDO core (`make layout`) and its picture (`make plot`, needs KLayout's Python module) |
| `spice/zarin_vref.spice`, `spice/vref_rldo.spice` | top level, and the RLDO joining its drawn core and its schematic leaf |
| `benches/*.sp`, `benches/loop.py` | sign-off benches, one per bench name of the limits, and the benches of `benches/crossings.toml` and `benches/extra.toml` |
| `benches/blocks/` | block benches used while designing, with their own configurations |
| `tools/tian.py` | loop gain by Tian's double injection on any netlist |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | project tests, test cases and planted faults |
| `doc/` | design review, design failures |

## RLDO core layout

![RLDO core](doc/vref_rldo_core.png)

The RLDO's OTA, compensation capacitor and FVF stage form the cell
`vref_rldo_core`, which `layout/vref_rldo_core.tcl` draws with Magic's own
sky130 device generators. The OTA input pair is a cross-coupled quad with a
dummy at each end of both rows, and the load and mirror pairs are ABBA
rows. MC sits in its own n-well tied to VREF. The pass device is 10 units of
400/2.5 um in rows of four, with every drain finger strapped to VREF, and CC
is 14 units of 30 by 30 um. Each row of devices drops its terminals on
metal2 to metal3 tracks in a channel below it, and nets shared between
channels run on metal4 along the left edge, where the ports are labelled.

`signoff/vref_rldo.toml` judges the core on its extraction. Its figures are
from `signoff run signoff/vref_rldo.toml`. The aux leaf `vref_rldo_aux` and
the SPICE level `spice/vref_rldo.spice` that the bench needs are not in the
tree yet, so the rejection figure was taken with a provisional netlist of
both.

| Check | Result |
|---|---|
| drc | no violation in the KLayout deck or in Magic's full rules |
| lvs | 41 devices and 14 ports match |
| pex | 5375 fF of wiring capacitance |
| area | 75192 um2 (285 by 264 um) |
| rldo_rejection_13m56 | worst 43.6 dB at ff, 1.9 V, 0 C, 1.5 mA, against at least 40 dB; open, because the bench also holds cells with no layout |
| faults | MC's well tied to VRECT is caught by lvs |

## Design notes

The RLDO's pass device MP is 4800/3 um, mirrored 1:12 from a diode-connected
PMOS on the pass gate, with a 1.25 pF bootstrap capacitor from the rail. MC
sits in its own n-well tied to VREF. A VSET limit, a 1/100 replica of MC,
keeps VSET within one MC drop of VREF, so VREF cannot overshoot while the
fold bias recovers after an enable pulse. The bandgap's zero-TC output is
1.2370 V at tt and 27 C, and the divider (7 over 33 equal units) sets VREF to
1.2121 times VFILT.

The filter between the bandgap and the RLDO is res_xhigh_po, as the
specification names it, with four 30 by 30 um cap_mim_m3_1 units (about
315 kohm and 7.3 pF). Its block bench gives a time constant of 2.29 us at
tt and 2.96 us at ss with high resistance and capacitance. ngspice gives
res_xhigh_po no thermal noise, so the filter's noise is stated from kT/C
(about 24 uV rms) and not from the bench, which reads only the resistor
heads. The filter carries no DC current, so the lost temperature
coefficient of res_xhigh_po does not matter.

Benches that start from an operating point give ngspice a node-set guess of
the started chain and print nan when VREF is out of range. The chain's own
start-up from a dead rail is judged by the `ramps` and `system` benches.
