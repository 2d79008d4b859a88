# venta-readout

venta-readout is the readout slice of an indirect-detection X-ray line-scan sensor on IHP SG13G2.
One slice holds a column of four 3T pixels at 100 um pitch with its cascoded column bias and its
4 pF signal and reference hold capacitors, and the chain that the 512 columns of a sensor die share:
a fully differential charge-transfer CDS and gain stage (PGA) and a flip-around sample-and-hold
amplifier (SHA). The SHA drives the chip's 12-bit ADC with +/-1 V differential around 1.3 V at a
4 MHz pixel clock. Every analog device is a 3.3 V sg13_hv device on VDDA. A SystemVerilog
sequencer on the 1.2 V core drives the slice through level shifters.

```
 PD0..3 (bench photodiodes)
   |
 pixel_3t x4 --COL--+-- column_bias (3 uA, cascoded, on during the dump)
   (PMOS reset,     |
    clamp)          +-- column_sh: CHS, CHR (4 pF each), sampled against VSSA
                              |  SEL_k & P2 (column pointer stage k)
                              v
          BUSP/BUSN (51.2 mm, shielded; 511 idle columns as a replica)
                              |
               pga_cds: ota_fc + cmfb_sc + gain_array (CF = 12/6/4/3 Cu)
                              |  0..+1 V diff at gain 2, around VCM
               sha: ota_fc + cmfb_sc, flip-around gain 2, minus (REFT - REFB)
                              |
                        OUTP/OUTN, +/-1 V diff around VCM = 1.3 V --> ADC front end (bench)

 sequencer (1.2 V, MCLK 80 MHz) --> drivers (level_shifter + buffers, 3.3 V) --> every switch
 bias: IBIAS 10 uA in --> column bias lines, OTA bias, VCM 1.3 V, clamp level
```

The review of the plan and of the first cut is kept in the Design review document under doc/,
every design failure met on the way in the Design notes beside it, and the crossing runs of the
block benches in the Crossing runs document. The datasheet in doc/ describes the slice for its
user, with its ports, operating conditions, timing and results, and the Linearity record beside it
holds the model's INL, DNL and code error over a fine ramp at every corner.

model/ holds a real-number SystemVerilog model of the slice whose equations follow the circuit: the
pixel node's discharge and reset drop, the follower's fitted polynomial with the column's lag, the
CDS difference with its pedestal and the column clamp's floor under the reference sample, the
PGA's gain for each code with its compression near full
scale and its settling in P2, the SHA's 2 (VGAT - VGAC) - (REFT - REFB) with its own gain, offset
and settling, and the ADC front end's 12-bit code. The model bench (model/bench.py, the `model`
bench of signoff/readout.toml) fits its parameters to block runs of the pixel, the column hold, the
PGA and the SHA at the corner it is given, runs the model in Icarus and a transistor chain of its
own over the same light ramp, and prints the largest difference of their outputs. The sequencer's
self-checking bench (tests/logic) drives the model with a 512-stage pointer and checks every
strobed code against the code that the model gives for its light pattern.

The drawn core (ota_fc, cmfb_sc and gain_array) is drawn by layout/draw.py from the kit's PCells
into build/layout/, checked by its own configuration in signoff/ (DRC, LVS and one row on the
cell) and by a test that holds each part of its active areas within 20 um of a well or substrate
tie (the kit's LU.a and LU.b), and extracted with capacitance only. Every bench that includes a
core cell simulates its extraction, with parallel fingers merged by tools/merge_fingers.py. The
plots doc/layout_*.png are drawn by layout/draw.py.

## Results

The figures below come from development runs on 2026-12-21 and 2026-12-22, every one at the named
corner with the drawn core extracted, and `.ci/run` reruns each of them. The phase margin, gain
ratio, read noise and hold droop figures are one `signoff sim signoff/readout.toml gains loops noise
hold` run of commit 6f912f2 (2026-12-22). The model figures are the model bench's runs of `make
linearity` on commit d40e8ee (2026-12-22); its rows are kept to tt, and the figures in parentheses,
from the same runs at the other corners, gate nothing. The model's tt figures are a `signoff sim
signoff/readout.toml model --corner tt` run of commit fe72c8b, after the column clamp (commit
8bae72c) and a tighter tolerance in the model bench's chain run. The ramp figures are `signoff sim
signoff/readout.toml ramp` runs on the circuits of 8bae72c, and the overexposure figures a `signoff
sim signoff/readout.toml overexposure` run of 8bae72c. The settle figures are `signoff sim
signoff/readout.toml settle` runs of commit e679c0b, and the start-up (tt) figures a `signoff sim`
run of commit f9610a9. The start-up figures at ss_hot, ss_cold and ff_cold come from `signoff sim`
runs of commit 1727460, before each column's bottom-plate gate was added; at tt that gate left the
start-up time at 6.98 us and the junction currents unchanged to three digits. On the circuits of
8bae72c, development runs at tt of the settle, gains, loops, noise and startup benches, and of the
hold bench at ff_cold, repeated these figures to the digits shown, except the gain ratio error at tt
(0.095 %). The held difference beside the hold droop is the one that the hold bench printed in that
run. Commit f190454 added substrate ties below ota_fc's wide NMOS rows, which moved its wiring
capacitances by up to about 1 %. On its circuits, `signoff sim` runs at tt of the ramp,
overexposure, gains, loops, noise, settle, startup and model benches (2026-12-24) repeated the tt
figures of the table to the digits shown, except the PGA's phase margin (83.5 deg), the gain ratio
error (0.094 %), the settling time (75.3 ns), the edge error (0.150 mV) and the model agreement
(1.025 mV). The hold bench holds no drawn cell.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Ramp code error (function_tt, function) | at most 82 LSB | 12.62 | 9.86 | 9.09 | 15.27 |
| Endpoint INL at gain 2 (inl, stretch 0.3) | at most 1 % | 0.228 | 0.577 | 0.411 | 0.196 |
| Analog power (tt) | at most 15 mW | 13.85 | 13.07 | 13.06 | 14.68 |
| Plate headroom below VDDA (project) | at least 0.1 V | 0.263 | 0.236 | 0.229 | 0.291 |
| Far P2 fall to PGA P1 rise (project) | at least 5 ns | 12.82 | 12.50 | 12.64 | 13.07 |
| Far P2 fall to next select (project) | at least 5 ns | 25.91 | 26.96 | 27.34 | 25.56 |
| Overexposed pixel's largest gate voltage (project) | at most 3.0 V | 2.793 | 2.720 | 2.759 | 2.872 |
| Overexposed pixel node, lowest (project) | at least 0 V | 0.505 | 0.413 | 0.374 | 0.590 |
| Lowest code of four overexposed reads, 1 to 50 uA held through the dump (overexposed_code, project) | at least 4095 | 4095 | 4095 | 4095 | 4095 |
| Phase margins: PGA, SHA, CMFB, PGA reset (pm_pga, pm_sha, pm_cmfb, pm_pga_reset) | at least 55 deg | 83.6, 71.3, 98.2, 70.5 | 87.9, 76.1, 98.7, 72.2 | 85.1, 74.3, 98.4, 71.5 | 79.7, 65.6, 98.0, 67.2 |
| Gain ratio error (gain_ratio) | at most 0.5 % | 0.097 | 0.166 | 0.110 | 0.088 |
| Read noise at 70 C, estimate from .noise (read_noise, stretch 250) | at most 400 uV rms | 225.3 | 219.8 | 219.8 | 237.8 |
| Hold droop over 135 us at 70 C (hold_droop, project, ff_cold) | at most 0.2 mV | | | | 0.034 with 0.114 V held, the droop grows faster than the held difference |
| Model against transistors over the ramp (model_agreement, tt) | at most 2 mV | 1.039 | (2.71) | (1.58) | (0.58) |
| Model's ramp code error (model_function, project, tt) | at most 82 LSB | 13.35 | (10.24) | (10.43) | (17.36) |
| Settling to 0.5 mV (PGA) and 1 mV (SHA), settle | at most 110 ns | 74.9 | 104.2 | 80.3 | 54.1 |
| Output at the product's edges (edge_error, project) | at most 1 mV | 0.151 | 0.121 | 0.128 | 0.184 |
| Far column's P2 lag (far_lag, project) | at most 5 ns | 2.46 | 3.49 | 2.98 | 1.87 |
| Start-up time (startup) | at most 20 us | 6.98 | 7.28 | 7.13 | 6.62 |
| Forward junction current at power-up, REFT and REFB (project) | at most 0.001 mA | 2.9e-10, 2.7e-10 | 1.0e-7, 2.4e-8 | 6.9e-12, 6.6e-12 | 7.6e-12, 7.2e-12 |

The logic and flow rows and the drawn cells' own rows are run by `.ci/run`. The column FPN row has
no figure, because no sample of the fpn bench finishes within its limit (Design notes, "Column
offset on one read line"), and it stays open in signoff/pending. The edge error at ss_hot, 1.37 mV before, came from the settle
bench's own 400 ns column samples, not from the circuit (Design notes, "PGA settling on the real
column", attempt 3). The codes of the ramp at tt against the light are
in doc/ramp_tt.png, drawn by meas.demo (as `make demo` does) from the tt run of the table.

## Sign-off

The project needs `signoff`, the sign-off command installed on the development machines and in CI
(`signoff help` describes it). It runs the project's benches at the typical, slow and fast corners
of process, supply and temperature, with a fixed-seed mismatch run where matching matters, and
holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
A row or part that is not met yet stands in signoff/pending with its best figure and its reason,
and CI prints that list.

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with Icarus co-simulation, Icarus
Verilog, Magic, Netgen and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, and Python 3 with
numpy, pytest, matplotlib, gdstk and the klayout module (0.30.8).

| Command | What it does |
|---|---|
| `make demo` | Runs the illumination ramp through the whole slice at the typical corner, prints its codes and draws them against the light in doc/ramp_tt.png |
| `make check` | Runs the measurement tests and `signoff run` on every configuration in signoff/ |
| `make layout` | Draws the core cells into build/layout/ and their plots into doc/ |
| `make crossings` | Runs the block benches at the crossings of the specification's ranges and writes doc/crossings.rst (outside CI) |
| `make linearity` | Runs the model bench at every corner, then the model over a fine ramp of a full 512-column line at each corner's parameters, and writes doc/linearity.rst (outside CI) |

`make gmid` writes the gm/ID tables from which the devices are sized, `make logic` and
`make flow` run the sequencer's bench and its OpenROAD flow on their own, and `make bench-inputs`
writes the ramp's light schedule, the fpn's columns and the breakpoints of both slice benches again.
