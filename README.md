# hpdsm: high-pass delta-sigma modulator macro on IHP SG13G2

hpdsm is a second-order, single-bit, fully differential switched-capacitor modulator for
a microcontroller's sensor ADC. Its two stages resonate at fs/2 instead of integrating
at DC: each has H(z) = a·z^-1/(1+z^-1), set by a feedback capacitor C3 = 2·C2 that
subtracts twice the held state every cycle. The input is sampled with alternating
polarity, so the signal sits at fs/2 beside the noise-transfer zeros while amplifier
offset and flicker noise stay at DC. The decimator demodulates the bitstream by
(-1)^n, which returns the signal to baseband and moves offset and flicker out of band.
A 13 fF resonator capacitor from the second stage into the first spreads the two
noise-transfer zeros across the band.

The macro runs from one supply of 1.08 to 1.32 V at -40 to 85 C, samples at 1 MHz and
has a 15.6 kHz band (OSR 32). It uses sg13_lv MOS and cap_cmim only.

```
            chop                                  y, y_b
  inp ─┬─▶[ stage1: C1 2Cu │ C2 6Cu │ C3 12Cu ]─v1─▶[ stage2 ]─v2─┬─▶[ comparator ]─▶ bitstream, chop
  inn ─┘   ota1, switches1, caps1   ▲            ota2, switches2 │   StrongARM, SR,
                                    └──── Cg (13 fF) ◀───────────┘   register on ph2d rising
  refp, refn ─▶ DAC in both stages
  clk ─▶[ clockgen ]─ ph1 ph2 ph1d ph2d ph1d_b ph2d_b latch chop
  ibias ─▶[ bias ]─ vbp vbpc vbnc vbcm vsref
  enable ─▶[ powerctl ]─ vdd_sw, power_good, always-on gates ─▶[ sequencer ]─ ready
```

## Results

Every figure below names the run that made it and whether it comes from the schematic
(transistors with estimated wire loads and junction areas), the extracted layout or the
model. Stage 1 (ota1, switches1, caps1) is drawn and extracted (`doc/layout.rst`), and
every bench that holds it simulates the extracted stage with the other blocks from their
schematics: such figures say "extracted stage 1". Rows that are not met stand in
`signoff/pending` with their reasons and best figures.

The `signoff run` figures come from `.ci/run` on a clean clone of 7044e42 on 2026-12-24
(SIGNOFF PASS for stage1, SIGNOFF FAIL for hpdsm on the active bench's time-out, 4977 s),
unless a row names another run. The project's own rows below are from the run of
2026-12-23, before caps1 was redrawn and the clock comb changed. The
crossings in `doc/crossings.rst` were run on the schematic, before stage 1 was drawn.

| row | worst figure (range) | limit | corners | source |
|---|---|---|---|---|
| pole_error | 0.640 % at ff_hot (0.454 to 0.640) | at most 1 % | all four | extracted stage 1 |
| pole_error_mismatch | 0.590 % (0.402 to 0.590), 20 samples | at most 1 % | tt | extracted stage 1 |
| ota1_gain | 57.68 dB at ss_hot (57.68 to 62.61) | at least 55 dB | all four | extracted stage 1 |
| active_current | 60.45 uA (`signoff sim` at tt, 2026-12-24; no value in CI, time-out) | at most 80 uA | tt | extracted stage 1 |
| powerdown_current | 55.6 nA at ff_hot (0.40 to 55.6) | at most 100 nA | all four | extracted stage 1 |
| ready_time | 14.95 us (14.45 to 14.95) | at most 20 us | all four | extracted stage 1 |
| tail_settling | 0.384 % at ss_cold | at most 2 % | all four | extracted stage 1 |
| cm_startup | 10.9 mV at ff_hot | at most 25 mV | all four | extracted stage 1 |
| dc_conversion | 0.921 %FS at ff_hot (0.690 to 0.921) | at most 1 %FS | all four | extracted stage 1 |
| stability | 68.6 deg at ff_hot (68.6 to 83.0) | at least 60 deg | all four | extracted stage 1 |
| cm_stability | 87.4 deg at tt (87.4 to 88.1) | at least 45 deg | all four | extracted stage 1 |
| logic rows | 0 failures, 0 unknown outputs, setup slack 798.9 ns, hold slack 0.092 ns, 0 route violations | as specified | none | RTL and routed sequencer |
| tone_conversion | not met in CI: the 15-minute time-out ends the 2048-cycle record; the full record by `make tone-record` gave 58.63 dB (schematic, before stage 1 was drawn, 2026-12-23) | at least 50 dB | tt | schematic |
| sndr | 58.2 dB at -6 dBFS, ideal loop (`tests/test_model.py`, 2^14 cycles) | at least 56 dB | model bench not built | model |
| offset, model_agreement | not measured: the offset bench and the model with block parameters are not built | | | |
| powerdown_stretch | 55.6 nA at ff_hot, missed | at most 20 nA | all four | extracted stage 1 |

dc_conversion reads 0.921 %FS at ff_hot with caps1 redrawn (0.993 %FS as first drawn,
0.848 %FS on the schematic). In every run at ff_hot the 256 bits of the window sum to the
same count, and the figure moves only with where the pattern's transitions fall under the
triangular window, so its margin rests on that phase (`doc/layout.rst`).

The project's own rows, from the same run:

| row | worst figure | limit | source |
|---|---|---|---|
| pin_leakage | 2.56 nA at ff_hot | at most 5 nA | extracted stage 1 |
| comparator_slow_decision | 2.69 ns for 50 uV at ss_cold | at most 100 ns | schematic |
| pole_error_swing, pole_error_full | 0.712 % and 0.794 % at ff_hot | at most 1 % | extracted stage 1 |
| pole_error_stage2 | 0.766 % at ff_hot | at most 1 % | extracted stage 1 |
| stage_settling | 280 ns at ss_hot | at most 450 ns | extracted stage 1 |
| stage_cm_startup | 8.05 mV at ff_hot | at most 25 mV | extracted stage 1 |
| register_after_decision | 15.0 ns at ff_hot | at least 5 ns | schematic |
| output_margin, output_pattern | 466.5 ns at ss_hot, 0 errors | at least 200 ns, 0 | schematic |
| restart_drop, restart_time | ready falls at every corner, 14.20 us | ready falls, at most 20 us | extracted stage 1 |

`signoff run signoff/stage1.toml` in the same run passed DRC, LVS and extraction for the
three drawn cells, and the stage's pole error read 0.479 to 0.675 % with the extracted
stage. Its configuration now lists only the drawn cells, and its hold bench brings the
bias, clock generator and stage 2 as a harness from their schematics. The CI run of
2026-12-24 ended SIGNOFF PASS for it, with the redrawn caps1 (area 38,332 um2).

The planted fault `early_ready` is caught by the logic bench, `c3_straight` (stage 2's C3
wired straight) by stage 2's pole error at every corner, and `c3_straight_drawn` (the same
slip in stage 1's drawn array) by LVS.

The whole circuit (306 MOS) costs about 3.6 s of CPU a cycle on one thread at tt with
stage 1 extracted, with about 2500 Newton iterations and 790 timepoints a cycle
(`signoff sim` of the cost bench, 2026-12-24, attempt 5 in the attempts "Tone record in
CI (tone_conversion)"). The clock comb puts its breakpoints only in the spans
after each clock edge where the circuit switches at some corner, a third fewer iterations
than the comb before it, with the same figures from the long decks. The 2048-cycle tone
record still needs about 2 hours of CPU and runs outside CI (`make tone-record`); in CI the
tone bench is ended by its 15-minute time-out. CI (`bash .ci/run`) on a clean clone of 7044e42 on 2026-12-24 took 4977 s on
8 cores with two other simulation jobs of this project on the machine, and ended SIGNOFF
FAIL for hpdsm: the active bench, 15 minutes alone, passed its default 30-minute time-out
under that load and gave no value. Its time-out is now 60 minutes.

## Required tools and set-up

The sign-off command `signoff` is required: `signoff run signoff/hpdsm.toml` judges the
project against the specification's limits, and only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is an open item in `signoff/pending`.
The other tools are ngspice 45 (with the XSPICE d_cosim model and Icarus's ivlng
library), xschem, Magic, KLayout, yosys with read_slang, Icarus Verilog, OpenROAD with its flow scripts
(`$FLOW_HOME`), the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy,
pytest and matplotlib.

| command | what it does |
|---|---|
| `make run` | builds everything and runs the whole modulator at typical: the half-scale DC input (demodulated mean and its error) and the first 200 cycles of the -6 dBFS tone, whose demodulated bits it prints; it took 2012 s (34 minutes) on two cores on 2026-12-23 (dc_error_pct 0.715 %FS, schematic, before stage 1 was drawn) and exits non-zero while the agree bench cannot print agreement_pct, which needs the model |
| `make tone-record` | the full 2048-cycle tone record at typical (SNDR), outside CI |
| `make -j5 crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives, outside CI (`doc/crossings.rst`) |
| `make layout` | draws stage 1 (ota1, switches1, caps1), extracts it and writes the netlists that the benches simulate; part of `make` |
| `make plots` | redraws `doc/stage1-layout.png` from the layout with KLayout's Python (`PYTHON_EXE`) |
| `make test` | builds everything and runs the project's tests (`pytest`) |
| `bash .ci/run` | what CI runs: installs, builds, tests, then `signoff run` on every configuration |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 5 uA bench current into the pin |
| inp, inn | in | differential input, common mode 0.6 V, full scale ±0.4 V differential |
| refp, refn | in | 0.8 V and 0.4 V |
| clk | in | 1 MHz, 50 % duty; high is phase 1 (sample), low is phase 2 (integrate) |
| enable | in | high runs the modulator; low powers it down with both integrators at reset |
| bitstream | out | y[n], 1 for positive, registered 16 to 30 ns after clk falls in cycle n (on `ph2d` rising), low until the first register edge after ready |
| chop | out | the input polarity of cycle n (1 for crossed), registered with bitstream; d = (2y-1)(1-2chop) |
| ready | out | a bit read at a rising edge of clk is valid when ready is high at that edge; ready rises just after a rising edge of clk, from the sequencer's flop, so its hold margin at the receiver is only that delay; it falls as enable goes low |

bitstream and chop come from static latches and change only at the register edge, so the
receiver samples them on the next rising edge of clk with about 470 ns of setup and
520 ns of hold.

## Operation

Hold enable low until vdd is within 1.08 to 1.32 V. The power-good detector compares
`vdd_sw` with vdd and does not check the supply level. After enable rises, the switched
rail `vdd_sw` comes up and the power-good detector releases the sequencer. The sequencer
releases the bias at cycle 2, holds both integrators at reset until cycle 7 while the
CMFB loops settle the output common mode, discards 8 bits and raises ready at cycle 15.
The comparator does not evaluate while reset is high, and the chop divider and the
output latches are held cleared by it. Any low on enable, however short, clears the
sequencer through the always-on gate `seq_rst_n` and the sequence starts again. In
power-down the bias is clamped off, `ibias` is shunted, `vdd_sw` is pulled to `vss`,
both integrators are shorted, and every PMOS gate of a switch on an input or reference
pin is high, so the sources see no DC path.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (ota1, ota2, bias, powerctl, clockgen, comparator, switches1, caps1, switches2, caps2) |
| `layout/` | stage 1 drawn in Magic Tcl, its extraction and the picture of it (`doc/layout.rst`) |
| `spice/` | upper levels: stage1, stage2, hpdsm_core, hpdsm (kit-cell sequencer), hpdsm_cosim (sequencer in Icarus) |
| `rtl/` | sequencer RTL, synthesis and its SPICE writer |
| `flow/` | the sequencer's OpenROAD flow |
| `benches/` | ngspice testbenches |
| `hpdsm/` | behavioural model, measurements, post-processing of the benches |
| `tests/` | pytest tests and the sequencer's Icarus testbench |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | blocks and ports, design review, design-failure notes, recorded attempts |
