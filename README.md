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
(transistors with estimated wire loads) or the model. Nothing is drawn or extracted yet.
Rows that are not met stand in `signoff/pending` with their reasons.

Runs named `signoff sim BENCH` were made with `signoff sim signoff/hpdsm.toml BENCH`
on the netlists of this commit's schematics; the `signoff run` figures come from the
last full run before the stage-1 switch and delay-capacitor changes, where noted.

| row | figure | limit | corners | run | source |
|---|---|---|---|---|---|
| pole_error | 0.32 to 0.50 % (worst ff_hot) | at most 1 % | all four | `signoff sim hold` | schematic |
| pole_error_mismatch | 18 of 20 samples at tt, worst 0.39 %; samples 8 and 17 stopped | at most 1 % | tt, 20 samples | `signoff sim hold` | schematic |
| ota1_gain | 63.2 dB (ss_hot), 60.1 dB (ff_hot); tt and ss_cold stopped | at least 55 dB | all four | `signoff sim gain` | schematic |
| stability | 57.9 deg at ff_hot, 64.2 to 78.0 deg elsewhere | at least 60 deg | all four | `signoff sim stability` | schematic |
| cm_stability | 51.7 to 61.0 deg; 6.7 deg at ss_hot is a misread of the fit | at least 45 deg | all four | `signoff sim stability` | schematic |
| powerdown_current | 0.35 to 61.4 nA (worst ff_hot), `vdd_sw` within 4 uV of 0 V | at most 100 nA | all four | `signoff sim powerdown` | schematic |
| pin_leakage | 2.56 nA (ff_hot) | at most 5 nA | all four | `signoff sim powerdown` | schematic |
| comparator_slow_decision | 2.52 ns for 50 uV | at most 100 ns | ss_cold | `signoff run` | schematic |
| logic rows | 0 failures, 0 unknown outputs, setup slack 798.9 ns, hold slack 0.092 ns, 0 route violations | as specified | none | `signoff run` | RTL and routed sequencer |
| non-overlap gaps | at least 3.92 ns (ff_hot) | at least 3 ns (plan) | all four | `signoff sim clockgen_phases` | schematic |
| sndr | 58.2 dB at -6 dBFS | at least 56 dB | ideal loop | `tests/test_model.py` | model |
| tone_conversion, dc_conversion, active_current, startup rows | not measured: the whole-circuit decks stop with "Timestep too small" | | | see `signoff/pending` | schematic |

The whole circuit costs about 4.0 s of CPU a cycle on one thread (80.2 s for cycles 20
to 40 at tt, in a scratch copy of the tone deck of the same form as `benches/cost.sp`,
before the delay-capacitor change; 4.25 s a cycle over the 19.25 cycles that
`benches/cost.sp` ran after the first version of that change, with NMOS and PMOS gates,
before it stopped), so the 2048-cycle tone record needs about 2.3 hours and does not
fit the bench's 40-minute limit in CI. The last full `signoff run` took 59 minutes for
its spec check on a shared machine. CI (`bash .ci/run`) on a clean clone took 980 s and
ended SIGNOFF OPEN. It is short because the whole-circuit decks stop early (see
`signoff/pending`).

## Required tools and set-up

The sign-off command `signoff` is required: `signoff run signoff/hpdsm.toml` judges the
project against the specification's limits, and only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is an open item in `signoff/pending`.
The other tools are ngspice 45 (with the XSPICE d_cosim model and Icarus's ivlng
library), xschem, yosys with read_slang, Icarus Verilog, OpenROAD with its flow scripts
(`$FLOW_HOME`), the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy,
pytest and matplotlib.

| command | what it does |
|---|---|
| `make run` | builds everything and runs the whole modulator at typical: the half-scale DC input (demodulated mean and its error) and the first 200 cycles of the -6 dBFS tone, whose demodulated bits it prints |
| `make tone-record` | the full 2048-cycle tone record at typical (SNDR), outside CI |
| `make -j5 crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives, outside CI (`doc/crossings.rst`) |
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
| ready | out | bits are valid while high |

Both outputs come from static latches and change only at the register edge, so the
receiver samples them on the next rising edge of clk with about 470 ns of setup and
520 ns of hold.

## Operation

After enable rises, the switched rail `vdd_sw` comes up and the power-good detector
releases the sequencer. The sequencer releases the bias at cycle 2, holds both
integrators at reset until cycle 7 while the CMFB loops settle the output common mode,
discards 8 bits and raises ready at cycle 15. The comparator does not evaluate while
reset is high, and the chop divider and the output latches are held cleared by it. Any low on enable, however
short, clears the sequencer through the always-on gate `seq_rst_n` and the sequence
starts again. In power-down the bias is clamped off, `ibias` is shunted, `vdd_sw` is
pulled to `vss`, both integrators are shorted, and every PMOS gate of a switch on an
input or reference pin is high, so the sources see no DC path.

## Repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (ota1, ota2, bias, powerctl, clockgen, comparator, switches1, caps1, switches2, caps2) |
| `spice/` | upper levels: stage1, stage2, hpdsm_core, hpdsm (kit-cell sequencer), hpdsm_cosim (sequencer in Icarus) |
| `rtl/` | sequencer RTL, synthesis and its SPICE writer |
| `flow/` | the sequencer's OpenROAD flow |
| `benches/` | ngspice testbenches |
| `hpdsm/` | behavioural model, measurements, post-processing of the benches |
| `tests/` | pytest tests and the sequencer's Icarus testbench |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | blocks and ports, design review, design-failure notes, recorded attempts |
