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

The review of the plan is kept in doc/design_review.rst, and every design failure met on the way in
doc/design_notes.rst. The datasheet is not written yet.

## Results

RESULTS_TABLE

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

`make gmid` writes the gm/ID tables from which the devices are sized, and `make logic` and
`make flow` run the sequencer's bench and its OpenROAD flow on their own.
