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

The review of the plan is kept in the Design review document under doc/, and every design failure
met on the way in the Design notes beside it. The datasheet is not written yet.

## Results

The table is signoff's spec/table.md from `signoff run signoff/readout.toml` in `.ci/run` on a clean
clone of commit 9a37d63 (2026-12-21), every figure on the schematic. The commits after it change
documents and the pending list only. The ramp runs through the whole slice at tt, ss_hot and
ss_cold, with 12.66, 9.74 and 11.45 LSB of code error and 0.37, 0.49 and 0.34% INL. At ff_cold
ngspice stops it at 64.72 us with "timestep too small", so the corner rows of function and INL
have no figure there, and the fpn samples ran past their 30-minute limit (Design notes, "Slice
benches stopping with timestep too small" and "Pointer clock edge too slow"). These rows stay open
in signoff/pending, with the real-number model, which does not exist yet. The codes of the ramp at
tt against the light are in doc/ramp_tt.png, drawn by `make demo` from that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Illumination ramp codes against expected, typical | at most 82 | 12.657 | LSB | tt | 12.657 | 12.657 | met on the schematic |
| Illumination ramp codes against expected | at most 82 |  | LSB |  |  |  | not measured |
| Endpoint INL at gain 2, extracted core | at most 1 |  | % |  |  |  | not measured |
| Endpoint INL at gain 2, stretch | at most 0.3 |  | % |  |  |  | not measured (stretch) |
| Ratio error between any two gain codes | at most 0.5 | 0.095839 | % | ff_cold | 0.059359 | 0.095839 | met on the schematic |
| Column offset sigma at gain 2, pixel node, no trim | at most 2 |  | mV |  |  |  | not measured |
| Full-scale step at gain 2 to 1 mV, extracted core | at most 110 | 99.832 | ns | ss_hot | 67.006 | 99.832 | met on the schematic |
| Differential loop phase margin, PGA at gain 0.5 | at least 55 | 79.307 | deg | ff_cold | 79.307 | 84.632 | met on the schematic |
| Differential loop phase margin, SHA | at least 55 | 77.971 | deg | ff_cold | 77.971 | 82.174 | met on the schematic |
| CMFB loop phase margin, capacitors in hold | at least 55 | 100.94 | deg | ss_hot | 100.94 | 102.21 | met on the schematic |
| Power-up to settled bias and output common modes | at most 20 | 2.84 | us | ff_cold | 1.6845 | 2.84 | met on the schematic |
| Read noise at gain 2, pixel node, estimate from .noise | at most 400 | 245.67 | uV rms | ff_cold temp=70 | 226.99 | 245.67 | met on the schematic |
| Read noise, stretch | at most 250 | 245.67 | uV rms | ff_cold temp=70 | 226.99 | 245.67 | met on the schematic (stretch) |
| Analog power | at most 15 | 14.023 | mW | tt | 14.023 | 14.023 | met on the schematic |
| Model against transistors over the ramp | at most 2 |  | mV |  |  |  | not measured |
| Sequencer self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routed sequencer DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst slack at the slow corner, 5% derate | at least 0 | 0.33494 | ns | tt | 0.33494 | 0.33494 | met |
| Worst slack at the fast corner, 5% derate | at least 0 | 0.084516 | ns | tt | 0.084516 | 0.084516 | met |
| CHS - CHR droop over a 135 us hold, fast process at 70 C | at most 0.2 | 0.1817 | mV | ff_cold temp=70 | 0.1817 | 0.1817 | met on the schematic |

## Sign-off

The project needs `signoff`, the sign-off command installed on the development machines and in CI
(`signoff help` describes it). It runs the project's benches at the typical, slow and fast corners
of process, supply and temperature, with a fixed-seed mismatch run where matching matters, and
holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
A row or part that is not met yet stands in signoff/pending with its best figure and its reason,
and CI prints that list.

## Commands

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with Icarus co-simulation, Icarus
Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, and Python 3 with numpy, pytest and matplotlib.

| Command | What it does |
|---|---|
| `make demo` | Runs the illumination ramp through the whole slice at the typical corner, prints its codes and draws them against the light in doc/ramp_tt.png |
| `make check` | Runs the measurement tests and `signoff run` on every configuration in signoff/ |

`make gmid` writes the gm/ID tables from which the devices are sized, `make logic` and
`make flow` run the sequencer's bench and its OpenROAD flow on their own, and `make bench-inputs`
writes the ramp's light schedule, the fpn's columns and the breakpoints of both slice benches again.
