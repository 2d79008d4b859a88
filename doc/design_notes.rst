Design notes
============

Each design failure met while the slice was built, with its cause and its fix. Figures name the
bench and corner that made them.

Bottom-plate line opened after the sample lines
-----------------------------------------------

The first drivers gave SHB, SHS and SHR the same two inverter stages. At the far column, SHB
opened 0.3 to 0.9 ns after SHS (drivers bench of the development runs, tt, ss_cold, ff_cold),
because SHB carries twice the gate load of a sample line through the same 2 kOhm of wire. The
sample switches then injected their charge onto a grounded plate. SHS and SHR now pass a slow
first stage (long channel, 100 fF) ahead of their buffer, and SHB opens 5 to 9 ns first at the far
column at every corner.

Replica multiplied two levels up
--------------------------------

The m=511 column replica stopped ngspice with "Mismatch: 0 formal but 1 actual params": ngspice
passes an instance's m into nested subcircuits that have no parameter of that name, and fails
where the devices sit two levels below it. column and column_sh take a ``copies`` parameter and
pass it down as m on each device and kit cell, which gave the expected multiple on a two-level
test cell (10 copies drew 10.0 times the current).

Operating point of the whole slice
----------------------------------

The operating point of the slice with its sequencer did not converge (gmin and source stepping
both failed), because the switched-capacitor nodes have no DC path. The slice benches start from
zero (``uic``), ramp every supply and reference in 1 us and release the sequencer's reset at
3 us, which is also how the part powers up.

Co-simulation steps back in time
--------------------------------

With the sequencer's wrapper at 1 ps precision and a d_cosim delay of 10 ps, the ramp printed
"time reversal ... in Icarus Shim VPI" at most output edges and stopped with "timestep too small".
ngspice rejects a step after the co-simulation has already run to its end, and the shim cannot go
back. The wrapper now runs at 1 ns precision (MCLK periods of 12 and 13 ns alternate, averaging
80 MHz) and d_cosim delays every output by 20 ns, longer than the 10 ns largest step, so an output
never lands inside a step that has already been taken. No reversal was printed after the change
(ramp, tt).

Level shifters at a relative tolerance of 1e-4
----------------------------------------------

The sequencer with the drivers alone stopped at the first SHS edge (timestep too small at a level
shifter's latch) with the kit's recommended relative tolerance of 1e-4, with trapezoidal
integration and with 500 ps bridge edges too. At 1e-3 it ran through. The slice benches (ramp,
fpn) and the gains bench run at 1e-3; the other block benches keep 1e-4.

XSPICE halves the time step
---------------------------

ngspice sets trtol to 1 in any deck with XSPICE devices, which made 12 us of the ramp take 158 s.
``set xtrtol=7`` restores the analog default and took 80 s for the same run (ramp, tt).

Pixel clamp too weak for the direct beam
----------------------------------------

With the clamp at 0.3/0.6 um, the overexposed pixel fell to 0.29 V under 5 uA of photocurrent, and
the follower saw 3.01 V from gate to drain (ramp, tt). The clamp is now 8/0.6 um, sized at
gm/ID 17 for 5 uA, which holds the node near 0.5 V.

Common mode before the first line
---------------------------------

The PGA's switched-capacitor CMFB refreshes only in P2, which leaves two thirds of its error each
period. With the bench's two columns a row ran only three P2 periods, so after power-up the bus
sat far from VCM for several rows and the column-side plates rose to 4.1 V, above VDDA, at the
first transfer (ramp, tt), where the plate short's junction to VDDA forward-biased and the run
stopped with "timestep too small". The sequencer now makes the first line after reset idle (no
select and no strobe), so the loops settle before any column is transferred, and the ramp bench
runs that line with sixteen columns (17 refreshes, which leave about 0.1% of the start-up error).

Column switches too small for the settling time
-----------------------------------------------

With a 2 um bus switch and a 2 um plate short, the settle bench gave 159 ns at tt and 225 ns at
ss_hot, because their resistance sits in series with CH and the bus. The bus switch is now 6/0.6 um
(about 4 fF a column on the bus) and the plate short a 40 um PMOS, which gave 80.8 ns at tt
(settle, tt).

PGA settling with the first OTA
-------------------------------

The first OTA (0.84 mA, input gm 3 mS) settled in 124 ns at tt and 155 ns at ss_hot. The bus
resistance with CH at its far end forms a slow mode with the loop (a time constant of 14.3 ns
against 10.7 ns without it). The input gm was raised to 6.9 mS at 460 uA a side, so each OTA now
draws 1.29 mA, over its 1.0 mA budget but inside the power limit.

SHA unity-gain switch
---------------------

A 60/30 um unity-gain switch in the SHA injected charge that split unequally through
signal-dependent impedances and gave a 4.5 mV error. It is now a 40/40 um transmission gate.

Input pair overlap capacitance
------------------------------

The input pair's 0.6 pF of gate-drain overlap fed the folding nodes' swing back to the summing
nodes, which left the SHA an effective loop gain of 53 dB, a 0.27% SHA gain error and a 0.13% PGA
ratio error. The input pair is now cascoded.

Gain bench phases repeating at the wrong period
-----------------------------------------------

The first gains bench gave gains of 0.38 to 1.27 instead of 1 to 4, because its piecewise-linear
phase sources repeated from their last point (604 ns and 1.001 us) rather than every 1 us, so SHB
grounded the hold capacitors during a transfer. Each repeating source now ends exactly at 1 us.

Noise bench operating points
----------------------------

In a held phase the summing nodes, the CMFB gates and the hold plates see only capacitors, so the
operating points of the noise bench did not converge. The bench holds them with noiseless 10 MOhm
keepers, which put their poles under 20 kHz. At 1 TOhm, gmin and junction leakage at 70 C set the
plates at the wrong level, and at 1 GOhm the keepers turned the off-switch leakage into about
100 uV of false noise below 100 Hz. ``alter`` on the DC value of a source that also has a PWL was
lost whenever the operating point fell back to a transient one, so the phase sources are PWL only.

Read noise over its budget
--------------------------

The noise bench gives 227 to 246 uV at 70 C (noise, every corner), under the limit and the
stretch but over the 200 uV budget. The column term is 109 uV against 75 because the follower and
the cascoded sink add about as much thermal noise as the 4 pF kT/C. The PGA reset term is 144 to
165 uV against 135 because the gain from the bus to the output is 4.7 to 5.2, about 10 pF of bus
capacitance against 2 pF of CF. The transfer term, 121 to 130 uV against 95, includes the SHA's
tracking noise.

Reference current at power-up
-----------------------------

With REFT present from t = 0 and VDDA ramping, REFT forward-biases the n-well of the SHA's PMOS
reference switch until VDDA passes about 1.1 V: 3 to 4 mA peak from REFT (startup, every corner).
The pixel reset junction stays off because its well is on VRST. The architecture keeps REFT and
REFB within VDDA + 0.3 V by sequencing, and the first cut's startup bench deliberately broke that
rule to print the current. The bench now keeps each reference within VDDA + 0.3 V, the order the
datasheet states, and the reft_junction, refb_junction and pixel_junction rows hold the forward
current of those junctions to 0.001 mA.

Start-up bench hung in the transient operating point
----------------------------------------------------

With every source at 0 V at t = 0, the kit's models gave no DC operating point at any corner, and
ngspice fell back to its transient operating point. At tt, ss_cold and ff_cold that converged, but
at ss_hot it was still running after the bench's 30-minute limit in ``.ci/run`` on a clean clone of
commit e6a54ad (2026-12-21), so startup, reft_junction, refb_junction and pixel_junction had no
figure there. Cause: there is nothing to solve, since the unpowered circuit has every node at 0 V,
but the references were B sources of min(level, VDDA + 0.3 V), which are 0.3 V at t = 0 and so
ask for an operating point with REFT, REFB and VRST at 0.3 V and the supplies at 0. Fix: each
reference now follows min(level, VDDA + min(0.3 V, VDDA)), 0 V at t = 0 and still at most
VDDA + 0.3 V, and the transient starts from the unpowered state (uic) with no operating point.
``signoff sim signoff/readout.toml startup`` then ran ss_hot in 5.0 minutes (ready 7.28 us, REFT
junction 1.0e-7 mA) and tt, ss_cold and ff_cold in about 6 minutes each with three at a time
(ready 6.98, 7.13 and 6.62 us; junction currents 7e-12 to 3e-10 mA). The junction figures are
printed signed, so that a junction that never conducts prints its reverse leakage instead of a
zero.

Slice benches stopping with "timestep too small"
------------------------------------------------

The ramp and fpn benches stop at unpredictable points with "timestep too small", naming a bench
photodiode's darea diode, VDDA or a pixel node. They stop at sequencer edges and, in some runs,
during the supply ramp before any edge. The attempts so far, each a whole run at tt unless named:

1. Solver settings on the 12 us start of the ramp, one at a time: looser abstol and vntol, gmin of
   1e-10, rshunt of 1e12, trapezoidal and first-order integration, trtol of 1 and 7, itl4 of 50,
   1 ns bridge edges, d_cosim delays of 7.3, 20 and 50 ns. Each stopped at the same or an earlier
   edge.
2. The largest step cut from 10 ns to 5 ns and 2 ns: the ramp stopped at 33.5 us and 46.7 us.
3. A 4.8 pF capacitor in place of the dantenna ran the whole ramp once (89 us in 16.8 min at tt,
   12.7 LSB, 0.37% INL, 14.0 mW), so the ramp and fpn benches now use the bench cell
   photodiode_linear, the dantenna's 4.8 pF at 2.5 V reverse without its 0.3 nA of dark current.
   The next sign-off run still stopped at three of four corners, now naming VDDA.
4. 1 fF from every node to ground (``cshunt=1e-15``), small against the several fF every node
   holds, took the 12 us start through. The sign-off run then stopped the ramp at tt (26.6 us),
   ss_cold (10.7 us) and ff_cold (0.26 us) and two of three fpn samples (0.43 us), and met the
   ramp rows at ss_hot (9.4 LSB, 0.44% INL).
5. A start from the operating point instead of ``uic``, with rshunt and the cmc keepers of the
   block benches: the operating point of the whole slice did not converge.

These attempts did not find the cause. It is a Newton divergence of the kit's compiled PSP model,
which has no voltage limiting: when one step spans a fast transition, the first iterates leave
the model's valid range, the solution turns to NaN, and every shorter retry starts from the
diverged iterate. The attempts that followed, each a development run of the ramp:

6. A breakpoint source (tools/breakpoints.py): a PWL source into a 1 MOhm resistor, connected to
   nothing else, with a corner every 0.5 ns from 0 to 10 ns after every sequencer edge that
   reaches an analog line, through the later transitions (10 to 40 ns after P2, 10 to 45 ns
   after SHS, SHR and SHB) and through the supply ramp. The edges come from the sequencer's own
   Icarus run with the bench's inputs, plus the 20 ns d_cosim delay. The first 9 us took 248 s at
   tt, 9,749 of its 12,034 time points in the supply ramp, and the 4.25 us idle line another
   478 s, so this density was given up.
7. Sparse corners (every 5 ns through the supply ramp, 0, 5 and 10 ns after an edge, 10 to 40 ns
   in 5 ns steps), a corner at every Icarus event so that no sequencer output falls inside a step
   already taken, and a largest step of 50 ns instead of 10 ns. The quiet dump then takes few
   points, and a pixel period about 490 at a trtol of 7 and 260 at 30. ff_cold ran the whole
   ramp. ss_hot and ss_cold stopped at 17.72 us, 4.3 ns after a falling COL_CLK, and tt at
   25.50 us, 3.1 ns after a rising one, where the buffer's slow edge into the 512 pointer
   flip-flops switches their clock inverters.
8. A corner every 1 ns from 0 to 10 ns after an edge and every 2.5 ns through the later
   transitions. ss_cold with a trtol of 7 then stopped in the supply ramp at 0.711 us, where the
   pointer flip-flops settle their power-up state with VDDD at 0.77 V (the nodes moving at the
   stop, read from a run that saved every node), and ss_cold in the first light schedule at
   25.81 us, 0.8 ns after P1 fell. ff_cold in the present light schedule stopped at 64.72 us,
   16.1 ns after P2 rose, where the delayed bus switches close, with the column-side plates
   above VDDA (see the ramp at ff_cold below).
9. A corner every 1 ns through the part of the supply ramp where the latches settle (150 to
   900 ns), 5 ns elsewhere in it, with the corners of attempt 8. tt, ss_hot and ss_cold ran the
   whole ramp (1,397 to 1,410 s each, eight runs at a time on the machine). ff_cold stopped at
   64.72 us, 16.1 ns after P2 rose, where the delayed bus switches close, and its reads from the
   row 3 line on held the output at -1.006 V, so no charge had reached the PGA.
10. Corners from 0 to 8 ns after an edge and none after COL_CLK beyond that: ss_hot, ss_cold and
    ff_cold ran the whole ramp (ff_cold 15.2 LSB, 0.28% INL), and tt stopped at 35.72 us, 18.1 ns
    after P2 rose.
11. Attempt 10 with a corner every 1 ns from 10 to 25 ns after P2: tt stopped at 57.84 us and
    ff_cold at 35.79 us, 89 ns after P2 rose, far from any corner.

12. With the column-wide line models, the plate fix and the sequencer's held reset, the ramp
    (47 us) ran through at tt and stopped at ss_hot (16.82 us), ss_cold (16.81 us) and ff_cold
    (31.34 us). The ss stops fell 41 to 55 ns after P2 rose in the period that reads the
    overexposed pixel, where the PGA and SHA are driven into their rails. tools/breakpoints.py
    now puts a corner every 1 ns through that period (``--overload``), and ss_hot and ss_cold ran
    through. The ff_cold stop came from a pointer flip-flop that lost its bit inside a step (see
    "Pointer bit lost to a loose truncation tolerance"). With a trtol of 7 all four corners ran
    the whole ramp in development runs (ss_hot, ss_cold and ff_cold with the extracted core).

A stop is a rare event at one transition among some 30,000 time points, and which transition
fails moves with every change of the corners, the light or the tolerances. A run is repeatable:
the same deck stopped at the same time in every run (ff_cold at 64.7171 us under attempts 8 and
9). The ramp bench carries the corners of attempt 9, generated for its own inputs into
benches/ramp_breaks.inc, which ran tt, ss_hot and ss_cold to the end. ff_cold stays open in the
pending list with the time and transition of its stop. Attempt 10 showed that ff_cold itself
reads correctly when the run goes through.

A trtol of 30 in place of the analog default of 7 halved the time points of a pixel period, and
moved no sampled output by more than 0.42 mV (ramp, tt), but it let a step flip a pointer
flip-flop, so the slice benches are back at 7. Looser vntol and abstol (1e-5 V and 1e-10 A)
stopped the ramp at tt at 35.40 us.

Ramp reads that integrate from power-up
---------------------------------------

In the first light schedule the first read of rows 1 to 3 integrated from power-up. At power-up
the reset PMOS turns off while VDDA is still rising, before the pixel reaches VRST, so the pixels
started at 2.52 V instead of 2.79 V after a reset in a dump (ramp, ff_cold), and those reads came
0.2 to 0.3 V above their planned swing. The ramp then ran three lines of no column after the idle
line, which reset rows 1 to 3, each a dump and one empty period, about 40% of the CPU time of a
line of four columns. The sequencer now holds every row in reset (RST[3:0] high) while it is in
reset, so each row's first read integrates from the end of that reset. The ramp dropped its
three reset lines and the fpn bench reads its dark row on the first frame. The reset test checks
the held value of every output.

Plate short lifted the floating plates above VDDA
-------------------------------------------------

The 40 um plate short and the bus switches opened on one edge. The short's channel charge then
landed on the floating column-side plates, whose only capacitance to ground is their junctions,
and lifted them to 3.72 V, above VDDA (ramp, tt, plate_max_v). Two inverter stages of delay on the
bus switches did not cure it: the select gate's own pull-up drove the short's gate, and the delay
stages switched at mid-rail while the PMOS was still on. In a development run of the ramp at tt
the bottom plate of column 0 jumped from 1.387 to 1.868 V as its bus switch opened at the end of
the first transfer, and the column-side plate reached 3.52 V.

The plate short's gate now has a stage of its own with a weak pull-up (0.6/2 um), so the PMOS
turns off over about 6 ns, and the bus switches follow it through a slow stage (a 0.3/2 um
pull-down into a 5 x 5 um MIM), so they close within 1 ns of the short and open 1.5 to 2.5 ns after
it is off. The short is 20 um wide. A column_sh check with the column sampled at 1.62 and 1.70 V
and the bus at 1.39 V put the plate's peak 19 to 23 mV above its level in the transfer (3.054 V
at tt, ss_hot and ff_cold). The ramp measures the headroom as the smallest difference between
VDDA and the plate at one instant, no longer the lowest VDDA of the run against the highest
plate.

Pointer clock edge too slow
---------------------------

COL_CLK reached the 512 pointer flip-flops (the replica's 496 or 508 copies and the real columns)
straight from the sequencer's output buffer, a kit sg13g2_buf_2, and its edge took about 6 ns.
Every stop of the fpn bench fell 2.8 to 3.5 ns after a COL_CLK edge of the dark row. The slice now
drives COL_CLK from a kit buf_16 into its own 8-section line model, with an edge of about 2 ns at
the far end (ramp, ff_cold), and every column-wide line has its own driver and line model.

Pointer bit lost to a loose truncation tolerance
------------------------------------------------

With the new clock driver, the ramp at ff_cold still lost column 0's pointer bit in its first
read line, 12 ns after COL_CLK fell and with no edge on the flip-flop's clock or reset, so no
column of that line reached the bus. The same 0.6 us of the run with the analog default trtol of
7 kept the bit; with the trtol of 30 it flipped again, also with a largest step of 5 ns. The
slice benches now run at a trtol of 7, which cost about 8% more time points there. The lost bits
of the earlier fpn and ramp runs fit the same cause.

Dark row of the fpn bench read on its first frame
-------------------------------------------------

The fpn bench read its dark row on the first frame after power-up, so the pixels started from
their power-up level (2.53 V against 2.80 V after a reset in a dump) and the dark read was a step
of about 270 mV. With mismatch that level spread from pixel to pixel. On the nine dark reads of
one sample the sigma at the pixel node came to 7.5 mV, and to 0.14 mV once each pixel's own swing
was taken out (fpn, tt, sample 2, a run that stopped). Since the sequencer holds every row in
reset until it starts, the first read integrates from a reset (see "Ramp reads that integrate
from power-up").

Benches over their CPU budget
-----------------------------

``.ci/run`` on a clean clone of commit 9a37d63 (2026-12-21, one ngspice thread a run, eight runs
at a time) printed each run's elapsed time against the architecture's budget a corner, and took
37 minutes in all, over the 30 minutes it aims at. Over their budget were the ramp (1,248 to
1,306 s against 600 s), the fpn samples (past the bench's 30-minute limit against 300 s), the
noise bench (84 to 101 s against 60 s) and the startup bench at tt and ff_cold (354 and 303 s
against 300 s).

The ramp now runs 47 to 50 us instead of 66 us, because the sequencer's held reset replaced its
three reset lines, but the trtol of 7 and the corners through the overexposed read cost time
points. In a development run at ff_cold (extracted core, 2026-12-21) it took 37,756 time points:
3,959 in the 3 us of power-up, about 1,100 in each dump and about 4,400 in the five periods of
each read line, some 880 a period. Its analysis took 931 s at tt with few other runs on the
machine and 1,460 to 1,620 s with eight to ten. A time point costs 30 to 45 ms over some 700 PSP
devices, so the ramp cannot meet 600 s without fewer transitions. The lines are already cut to
what its figures need: one idle line, long enough for the common-mode loops, and five read lines
of four columns.

The fpn bench runs 16 real columns (about 1,700 PSP devices) through 28.4 us. At tt it did not
finish within its 30-minute limit in ``signoff sim`` (2026-12-21), and a copy that printed its
progress reached 9.6 us in 14 minutes with nine other runs on the machine. Its column_fpn row
stays pending until the bench is fast enough to run in CI.

The loops bench (67 to 83 s against 30 s) recomputes the operating point of the slice's leaves
before each of its nine AC runs, about 60% of it in the two real column_sh cells.

Where the slice benches spend their time, and what was changed (development runs, 2026-12-21):

- In the ramp of ``.ci/run`` on commit e6a54ad (tt, 46,364 accepted points), the idle line's 17
  periods took 13,900 points and each read line about 5,000, some 750 a pixel period; the first
  microsecond of power-up took 3,748. ngspice spent 78% of the analysis loading the devices
  (about 10 us a PSP device and iteration) and 18% factoring and solving the matrix.
- The idle line now runs four columns, like the read lines, and the bench holds each common-mode
  sense node where the refresh leaves it from 2 us until the end of the idle line's dump, as the
  settle bench does; the ramp is 46.97 us instead of 49.97 us and 12 idle periods shorter. At
  ss_hot the PGA's common mode at the first read came to 1.2497 V against 1.2655 V with the 16
  idle columns, and 1.2553 V at the end of the run in both (ramp, ss_hot, development run).
- Corners of the breakpoint source 2 ns apart in the drive chains and 5 ns apart later, instead
  of 1 and 2.5 ns, took a fifth of the ramp's points off (37,179 against 45,725 at ss_cold), but
  only a tenth of its iterations, and with a window of latch corners extended to 1.1 us a ramp at
  ss_hot stopped with "timestep too small" at 1.027 us, with KLU and without. The denser corners
  stay.
- KLU took the matrix factor time from 268 s to 73 s, about a sixth of the run, but with it an
  fpn sample stopped in the supply ramp at 0.89 us; the slice benches keep the default solver.
- The fpn bench reads one row of 17 columns, 16 dark and one lit for the gain, after an idle line
  of one column, and stops after the last read at 20.05 us instead of 28.4 us (no second read
  line of lit pixels); see "Column offset on one read line".
- With these changes the ramp ran through at all four corners in 1,745 to 1,844 s each, seven
  runs at a time (``signoff sim``, 35,664 to 37,714 accepted points against 44,724 to 47,340
  before). Its figures moved with the shorter line schedule: code error 10.36, 8.61, 8.81 and
  13.01 LSB at tt, ss_hot, ss_cold and ff_cold (11.09, 8.18, 8.70, 13.99 before), INL 0.230,
  0.578, 0.411 and 0.195 % (0.259, 0.519, 0.370, 0.232) and power 13.70, 12.94, 12.94 and
  14.50 mW (13.41, 12.66, 12.66, 14.19); the mean power is taken from 5 us, and the shorter idle
  line changes what it averages over. It is still three times its 600 s budget.

- In ``.ci/run`` on commit 78f43d5 (2026-12-21) all four ramps ran into their 45-minute limit
  after about 37.5 CPU minutes each, where the CI run before took 2,118 to 2,289 s. Their deck
  differed from that run's only in where its instants and the preset's release are written: a
  copy of each deck run to 12 us side by side took the same 9,651 accepted points and 30,575
  iterations, in 578 and 573 s. The machine was slower: 54 ms an accepted point against 41 ms in a
  development ramp earlier the same day. The ramp's limit is now 60 minutes and the fpn samples,
  which cannot finish, stop after their 5-minute budget instead of holding three cores for 30.

- ``.ci/run`` on a clean clone of commit 9bb34c4 (2026-12-22, eight cores) took 65 minutes and
  ended green with column_fpn the only open row. The four ramps took 1,981 to 2,064 s, which set
  the run's length. The model bench took 752 s of CPU time at tt, and 775 s under the planted SHA
  fault, against its 720 s, while the four ramps ran beside it; in the runs of ``make linearity``
  on commit d40e8ee, four model benches side by side, it took 664 to 685 s.

Column offset on one read line
------------------------------

The fpn bench gave no sigma because no sample finished within its limit. Attempts, each at tt with
the sequencer in Icarus and every column its own instance (2026-12-21):

1. 16 real columns, an idle line of eight columns, a dark read line of 16 and a lit line of two
   for the gain, 28.4 us: no sample finished within 30 minutes, in ``.ci/run`` on commit e6a54ad
   or in ``signoff sim`` (previous entry, "Benches over their CPU budget").
2. One read line of 17 columns, 16 dark for the sigma and column 16 lit for the gain, so that the
   lit line goes, 21.8 us: sample 1 had not finished after 30 minutes (``signoff sim``, one sample
   at a time beside four other runs). meas.fpn now takes the gain as the lit column's output less
   the dark mean over its pixel step less the dark columns' mean step, so the lit column's own
   offset enters the gain as its share of the step (about 0.25%).
3. As 2, after an idle line of one column with the common-mode sense nodes held at their level
   until the end of its dump (as in the ramp), 20.05 us: none of the three samples had finished
   after 45 minutes (``signoff sim``, three samples at a time, with the four ramps beside them for
   the first 31 minutes).

The bench holds about 2,000 PSP devices, of which the 17 pointer flip-flops of the kit are a third,
and each device costs about 10 us an iteration, so a sample needs some 3,000 CPU seconds against
the architecture's 300. A sample cannot reach 300 s without fewer columns on the bench, which the
architecture fixes at 16 for the sigma, so column_fpn stays pending with no figure, and the bench
keeps its 30-minute limit so that CI is not held longer by a run that cannot finish.

In ``.ci/run`` on commit f9610a9 sample 1 stopped with "timestep too small" at 15.727 us, 62 ns
into the first pixel period of the read line, with the Newton iteration failing in the antenna
diode of the photodiode of column 0, row 0, after 8,381 accepted points and 1,165 s; samples 2 and
3 ran into the 30-minute limit. ``signoff sim`` of commit e679c0b stopped sample 1 at the same
instant and node (1,526 s with eight other runs on the machine), so the stop belongs to that
sample's mismatch draw and is repeatable. ngspice spent about 0.14 s on each accepted point over
14,066 equations, two thirds of it loading the devices, which puts a sample near 3,000 CPU
seconds; the stop is not chased further while the bench cannot run within its budget.

The three samples held three of CI's eight cores for 30 minutes beside the four ramps, and in
``.ci/run`` on commit 78f43d5 every ramp ran into its own 45-minute limit (next entry). Since a
sample cannot finish in CI at any limit that CI can afford, each is now held to the architecture's
5 CPU minutes and stops there without a figure; column_fpn stays in the pending list.

Common mode not settled at the first read
-----------------------------------------

The switched-capacitor common-mode loops refresh only in P2 and leave about a third of their
error each period. With an idle line of four columns, five periods, the PGA's output common mode
was still 73 mV above VCM at the first read at ss_hot and came down by 52 mV over the ramp
(pga_cm_first and pga_cm_last). The bus follows it in the reset, so the column-side plates rose
with it and the plate headroom at ss_hot was 0.089 V (ramp, ss_hot, extracted core). On the
sensor the idle line runs 512 periods. The ramp's idle line now runs 16 columns.

SHA tracking loop
-----------------

The loops bench broke the SHA's unity-gain tracking loop for the first time and found 38 to 43
degrees of phase margin with a crossover near 200 MHz (loops, every corner, schematic). The SHA
now switches 6 pF onto each output while it tracks, through a transmission gate whose resistance
adds a zero near crossover, which gives 67 to 78 degrees. Wider gates lowered the margin to about
60 degrees at ff_cold. The PGA's reset loop has 69 to 74 degrees.

Extracted core simulated finger by finger
-----------------------------------------

Magic extracts every finger of a drawn transistor as a device of its own, so the drawn ota_fc
became 359 PSP devices against the schematic's 24, and its own bench ran about 12 times longer. The
slice benches would have been several times slower. tools/merge_fingers.py merges devices that
share their terminals, model and length into one with the summed width, junction geometry and
ng, merges parallel MIM units of one size with m, drops shorted dummies and keeps every wire
capacitance. signoff's LVS matches the merged netlists against the schematics, and the benches
simulate them (``extracted`` in the configuration).

SHA open in the gap between P2 and P1
-------------------------------------

In the one-tick gap between P2 and P1 the SHA has neither its tracking nor its flip-around
feedback, so its OTA leaves the tracked level and saturates at about -2.6 V differential every
period (settle bench, tt, development run). It recovers within 21 to 27 ns of P1, and the settling
and edge-error rows hold, so the figure of settle_ns for the SHA is its step from the tracked level
at the end of P2. The gap is left as it is, because the sampled charge sits on the SHA's input
capacitors and not on its output.

PGA settling on the real column
-------------------------------

The settle bench now drives a column through column_sh on the modelled P2 line, with bus_load,
the idle columns and every phase through its real driver, from a start at zero with the supplies
ramped in the datasheet's order. At ss_hot the PGA needs 116.5 ns to come within 0.5 mV of its
held level, against the 110 ns of the settling row (settle, ss_hot, development run of
2026-12-21, relative tolerance 1e-4). The old bench, with an ideal 1 ns column switch and no bus
load, read 99.8 ns there. A relative tolerance of 1e-3 moved the figure by 2.6 ns, so the bench
runs at 1e-4. With 500 ns held phases instead of 1 us the figure read 107.1 ns, because the PGA
creeps about 0.37 mV/us through the held P2 at 70 C, so the held reference itself moves. The cause
of the creep (VCM sagging about 19 mV over the run, or leakage at 70 C) is not found yet, and the
row stays open in the pending list.

Cause of the creep. Development copies of the settle deck at ss_hot (2026-12-21, the deck of commit
8a1dfc6 with extra waveforms written) showed the creep as a straight line from 150 ns to the end of
the held P2, 0.379 mV/us at ss_hot, 0.124 at tt, 0.077 at ff_cold and 0.019 at ss_cold, so it
grows with temperature as leakage does. The bus itself moved by less than 0.1 uV differentially,
and VCM fell 1.3 mV/us in the same window. The floating bottom plates of the idle columns sat 47 and
68 mV below ground, kicked there when SHB and the sample switches open onto floating plate pairs.
Each idle column's bus switch then has its source below its gate and leaks from the bus into its
plates, more into the lower plate, and 510 copies of the replica make this a differential current
of about 0.8 nA into the PGA's summing nodes, which integrates on the 4 pF of feedback at gain 2.
A DC run of the off switches at ss and 70 C gave well under 1 pA for the PGA's reset gate across
its full swing, so that gate is not the path.

Attempt 1 (development copy, not a design): the replica's bottom-plate switches held on, so that
its 510 idle columns keep their plates at ground. The creep fell to 0.017 mV/us and the PGA's part
of settle_ns to 105.5 ns at ss_hot, inside the 110 ns. The same run read an edge error of 1.33 mV
on the full-scale sample (0.67 mV with the creep), because the held reference no longer rises by
the creep: the product period's full-scale transfer ends 0.7 mV higher at the PGA's output than the
held transfer of the line before, at the same 150 ns into P2, with the same sampled top-plate
swing. Holding VCM at its share of VDDA through the whole run as well (second copy) left the edge
error at 1.40 mV, so the drift of VCM is not the cause of that line-to-line difference. A fix in
the product would keep each idle column's bottom plates on ground until its own transfer, which
needs a per-column gate on the bottom-plate switches and a change of SHB in the sequencer; it is not
made yet, and both the settling row at ss_hot and the true size of the edge error there stay open.

Attempt 2, the fix: each column's bottom-plate switches now take SHB, or neither sample line and
the column not selected (a NOR3 of SHS, SHR and the column's select, a NOR2 with SHB and an
inverter, twelve near-minimum devices in column_sh). The plates float only while SHB is low and a
sample line is high (bottom-plate sampling, unchanged) and while the column is selected, so no
sequencer change is needed; a floating plate pair keeps its charge when its bottom plate is
grounded again. With the committed deck (``signoff sim signoff/readout.toml settle``, four corners,
2026-12-21) the creep through the held P2 at ss_hot fell below 0.03 mV over the whole microsecond,
and settle_ns read 75.5, 104.7, 83.0 and 56.2 ns at tt, ss_hot, ss_cold and ff_cold, so the
settling row is met at every corner. The edge error read 0.15, 1.37, 0.04 and 0.20 mV: the
full-scale transfer of the product period still ends 0.71 mV higher at the PGA's output than the
held transfer of the line before, at 70 C only (about -0.07 mV at tt), and the held reference no
longer rises by the creep to hide half of it. edge_error is listed as missed at ss_hot with its
figure. Its cause is not found yet: both transfers see the same sampled swing and the same phase
timing, and holding VCM fixed did not change it (attempt 1). The hold droop at ff and 70 C read
0.034 mV. The ramp ran through at all four corners with the gate (``signoff sim``, 1,791 to
1,912 s each): code error 12.36, 9.60, 9.81 and 15.01 LSB at tt, ss_hot, ss_cold and ff_cold
(1 to 2 LSB more than without it), INL 0.228, 0.577, 0.411 and 0.196 %, power 13.84 mW at tt
(0.14 mW more), every plate, break-before-make and overexposure row unchanged to within 0.03 ns
and 1 mV. The phase margins at tt and the gain ratio at ss_hot (0.166 %) did not move.


Attempt 3, the edge error's cause: the bench's own column samples. A development copy of the
settle deck at ss_hot (commit f9610a9, every plate of column 0, the bus and the common-mode nodes
written out) compared the two lines at the same instants. Up to the P2 edge the PGA, the bus and
VCM agree to within 0.01 mV differentially; what differs is the charge that column 0 brings: its
swing across the two capacitors, (CR - BR) - (CS - BS), was 0.49935 V in the first line and
0.49972 V in the second. The reference sample settles through the sample switch into 4 pF with a
time constant of 49 ns at ss_hot (about 12 kOhm of switch at 1.6 V with its body effect, and the
bench's 1 kOhm source), and the bench's 400 ns samples left 0.52 mV on it in the first line, which
starts from the capacitor's level after power-up, and 0.14 mV in the second, which starts from the
level that the transfer leaves. Times the PGA's gain of 2 and the SHA's 2 this is the 1.37 mV. At
tt and the cold corners the switch is faster and the residue is negligible. The bench's diagnostic
swing_mismatch_mv had read the two lines as equal because it took the top plates alone, at an
instant where the bottom plates float.

In the product each sample lasts 2.5 us, over 50 time constants, so this was the bench and not the
circuit. The settle bench now samples for 1 us, 20 time constants, and swing_mismatch_mv takes the
swing across both capacitors. With the committed deck (``signoff sim signoff/readout.toml settle``,
four corners, commit e679c0b, 2026-12-21) the edge error reads 0.151, 0.121, 0.128 and 0.184 mV at
tt, ss_hot, ss_cold and ff_cold, settle_ns 74.9, 104.2, 80.3 and 54.1 ns, and the two lines' swings
agree to 2.4 uV; edge_error is met at every corner. The run takes about 12,000 accepted points,
a tenth more than with 400 ns samples.

Crossing runs after the plate gate
----------------------------------

``make crossings`` ran every block bench at the four crossings again on 2026-12-21, from commit
e679c0b on (doc/crossings.rst names each run's commit). The hold bench first failed at ss_cold and
at ss with best-case passives, with a figure and no verdict: its droop there is 1.3 and 1.6 uV, and
signoff took a figure that small for one not printed in mV. The bench now says that it prints mV
(as_printed), and its four runs were made again. Every row was met in all 24 runs. Most runs of
that page are marked as made with uncommitted changes: from commit e679c0b to the end of the runs
(commit 99db4d8 and this note) only the README, the design notes, the design review, the pending
list, the crossings page, the ramp's and fpn's generated inputs, the tests, tools/crossings.py and
the hold bench's as_printed key changed, and none of these is read by the settle, loops, gains,
noise, startup or hold decks. Until commit 99db4d8 the tool took the commit at the end of a run and
did not name the changed files; it now takes both when a run starts.

Model against the transistors
-----------------------------

The model bench fits the model's parameters to three block runs at the corner it is given (the
pixel with its column, the column hold with the PGA and SHA from an ideal column source, and the
settling of a step near full scale), then runs the model and a transistor chain of its own (one
real column with its four pixels, the bus with the idle columns, the PGA, the SHA and the ADC front
end, every phase from a bench source) over the same light ramp, and prints the largest difference
of the differential outputs at the ADC's sampling instants. Attempts, each at tt with
``signoff sim signoff/readout.toml model --corner tt`` on the working tree of 2026-12-22:

1. One lit pixel read in every line, its light set from a nominal 5.2 pF and follower gain 0.85,
   the reset level and the discharge fitted on a pixel at 0.5 uA, the PGA's gain from two swings a
   code: 14.27 mV at the brightest read. Three causes showed in the waveforms. The photocurrent
   flowing through the reset PMOS leaves a lit pixel 7.7 mV below the dark reset level (2.8002 V),
   so the model's reset level, taken from the lit pixel, was wrong for every other light. The
   reference of each read integrated the next, brighter read's light for 2.5 us, which took the
   pixel node down to 1.88 V, far below what the sensor sees. The nominal lights overshot the top
   read to 0.513 V of column swing, where the PGA's output (1.009 V) falls 13 mV short of its line.
2. The reads rotate over the four rows as on the sensor, so each pixel integrates over four lines
   (26 us) and its reference sees a quarter of the light. The model takes the reset drop as the
   photocurrent through a resistance fitted from a dark and a lit pixel (9.6 kOhm), the lights are
   solved from the fitted pixel for swings of exactly 0 to 0.5 V, and the PGA's compression near
   +1 V is fitted from five swings at gain 2: 8.05 mV, almost constant over the ramp (-7.2 to
   -8.0 mV). The dark pixel's node drifts by 70 uV/us (0.33 nA of dark current), 1.8 mV over a
   read, which the model left out, and the rows kept their last light after their last read.
3. The model collects the dark current, the lights go off after each row's last read, and the
   pedestal follows the reference level (fitted from two more periods with the reference lowered
   by 50 and 100 mV): 2.93 mV, against the limit of 2 mV. The held charges on CHR and CHS just
   before P2 agree with the model's column swing to within 0.9 mV at the column, and the SHA
   follows its fitted line to within 0.45 mV. The rest comes from the PGA's transfer: in the ramp
   it gives 0.09% more gain and 0.67 mV more offset than the block run with the ideal column source
   predicts, which puts the model 1.4 to 2.9 mV low on every read whose reference is lit.

4. The chain's block run takes the sensor's line timing, a 6 us dump held in P1 before each
   transfer, instead of 1 us periods: on the same points its PGA gain at code 3 came out 1.9950
   against 1.9934 and its offset 0.67 mV higher, the difference that attempt 3 left. 3.11 mV:
   every read within 0.53 mV except the four whose reference is dark and whose signal is lit
   (+2.6 to +3.1 mV). Their held swing is 0.8 mV smaller than the model's. A dark and a lit pixel
   sampled by the same real hold at the same instant showed why: the column dips by about 15 mV
   as the bottom-plate switch opens, and a column that falls with the light has not come back as
   far when the sample switch opens, so the held level lags the pixel node by 138 ns, not the
   follower's 107 ns.
5. The model's column lag is fitted from those two holds instead of from the follower's column:
   1.28 mV at the worst read, within the limit of 2 mV, but 733 s of CPU time against the
   architecture's 12 minutes (720 s). The first line of the ramp now resets all four rows, as the
   sequencer holds them in reset until it starts, so the reads begin in the second line and the
   ramp is 20 lines instead of 23, and the chain's block run drops its 0.42 V point at gain 2. In
   the runs of ``make linearity`` on commit d40e8ee (four corners side by side) the bench took 664
   to 685 s, and the model agreed with the transistors to 1.116 mV at tt. The row is kept to tt;
   the same runs gave 2.71 mV at ss_hot, 1.58 mV at ss_cold and 0.58 mV at ff_cold.

With the fitted parameters the dark output lies about 0.8 mV below -1 V, so a dark pixel reads
code 0. The sequencer's bench had sized its light pattern with its dimmest level at 2/17 of the
brightest, which at gain 0.5 and the shortest line of its varied run gave code 0 and failed its
own range check. Its dimmest level is now 4/19 of the brightest, and the pattern's codes run from
10 to 3900 with neighbours at least 189 codes apart.

Overexposed pixel read as dark
------------------------------

A pixel that stays in the direct beam through its dump read near code 0 instead of 4095. The
reference sample (SHR, ticks 284 to 484) ends 2.5 us after the reset opens, and under 5 uA the
pixel node falls about 1 V/us from 2.8 V, so it reached its clamp before SHR closed. The column's
reset level then landed on its signal level and VR - VS went to about zero. Any photocurrent that
takes the node down by more than about 1.45 V within those 2.5 us folds the read back toward the
dark code. The ramp bench did not show it, because the light of its overexposed pixel changes inside RST,
so that pixel's reference never sees the beam, and the function rows judge each code against its
own held VR - VS, which collapses together with the code.

The overexposure bench reads four columns held at 1, 3, 5 and 50 uA from power-up to the end of
the dump at gain 2, through the slice's own drivers, with the 508 other columns under the 5 uA of
column 0, and the project row overexposed_code holds its lowest code to 4095. On the circuits of
commit f728c40 it read codes 176, 4095, 4095 and 0 at tt (column swings of 0.022, 1.285, 0.519
and 0.000 V), a lowest code of 0 at ss_hot and ff_cold, and it stopped with "timestep too small"
at ss_cold in the last read line (development runs, 2026-12-22).

The fix is column_clamp, an NMOS follower of the pixel follower's size with an enable on SHR, which
holds each column during the reference sample at the level that a pixel node at VAE gives. VAE is
0.8 VRST (2.24 V), made in the bias block by a divider of five equal rhigh units (3.5 uA from VRST
at tt), so it follows the reset level, and it reaches the columns as a static bias line like VCM.
A development DC sweep of the pixel with its sink and the clamp (not kept in the project), at tt,
ss_hot, ss_cold, ff_cold and ff at 70 C and 3.135 V, put the clamped column at 1.18 to 1.29 V
against a reset level of 1.64 to 1.76 V, and the clamp moved that reset level by 0.25 uV at most.

Attempts, each with ``signoff sim`` on 2026-12-22:

1. The enable on the drain side, the bench with the ramp's relative tolerance of 1e-3 and 1 fF on
   every node (cshunt): codes of 4095 at tt, ss_hot and ff_cold, and a stop with "timestep too
   small" at ss_cold, 14 ns into the P1 after the first overloaded transfer.
2. The same without cshunt: every corner ran through in about 82 s of CPU time. A relative
   tolerance of 1e-4 also ran through ss_cold, in 200 s. The bench keeps 1e-3 without cshunt.
3. The enable on the source side, between the follower and the column, tried in the model bench
   at tt: the transistor chain's outputs moved by -0.12 mV on every read and by -0.39 mV at full
   scale, and the model agreement went from 1.116 to 1.510 mV. With the enable on the drain side
   they moved by 31 uV at most (1.147 mV), so the drain side stays.

With the clamp (run N of the datasheet, commit 8bae72c) every code reads 4095 at every corner, the
overexposed columns hold swings of 1.18 to 1.31 V, and the sampled outputs lie at +2.81 to
+3.21 V differential. The bench ran at the four crossings of the Crossing runs document on the same
commit (``signoff sim crossings/readout.toml overexposure``) and read 4095 in all 16 reads. The
ramp at every corner on the same circuits kept its INL, plate and overexposure figures to the
digits shown, moved its code error by up to 0.7 LSB (12.62, 9.86, 9.09 and 15.27 LSB) and its
power by up to 0.02 mW (13.85 mW at tt), of which the divider's 3.5 uA from VRST is 0.01 mW.

Model bench under the planted SHA fault
---------------------------------------

With the column clamp in place, ``.ci/run`` on a clean clone of commit 433c5c4 (2026-12-22) ended
with the fault sha_feedback_cap failed: the model bench's chain run stopped with "timestep too
small" at 80.25 us, 0.6 ns after the edges of SEL_IN and CBIAS, so model_function gave no value
that could go from pass to fail. The chain run holds no column clamp, but the bias block's new
divider moved its time points, and with VRST at 0 V, so that the divider carried no current, the
run stopped at the same instant. Attempts, each with ``signoff sim`` at tt under the fault and
without it at every corner (2026-12-22):

1. 1 fF from every node of the chain run (cshunt), as in the slice benches: the faulted run went
   through (328.65 LSB), and the model agreement at tt read 1.33 mV against 1.147 mV before.
2. The same 1 fF in the transistor ramp as well, so that the fit and the comparison see the same
   circuit: 1.54 mV at tt.
3. A relative tolerance of 1e-4 in the chain run alone, without cshunt: the faulted run went
   through (328.65 LSB), and the model agreed with the transistors to 1.04 mV at tt, 1.98 mV at
   ss_hot, 1.51 mV at ss_cold and 0.68 mV at ff_cold. The bench took about 375 s of CPU time a
   corner, 100 s more than before, within its 720 s.

The chain run keeps attempt 3.

Latch-up spacing of the OTA's current sinks
-------------------------------------------

The NMOS rows of ota_fc had a substrate tie only above them. The current sinks' 26 um fingers put
the lowest 6 um of the first sink row more than 20 um from any tie, against the kit's rule LU.b
(20 um from each part of N+ active outside an NWell to a substrate tie), in six places along the
row, the first at (7.53, 3.5) um. signoff's drc runs the kit's KLayout deck, which flags an active
area only when no part of it lies within 20 um of a tie, and it passed the cell. Every NMOS row
whose fingers are wider than 18 um (the sinks' 26 um and the cascodes' 23 um) now has a second
tie below it, as the PMOS rows have, and sits 1 um higher to make room for it. ota_fc grew from
238.4 to 242.5 um in height, and its drc and lvs pass (``signoff run signoff/ota_fc.toml``,
2026-12-24). tests/test_layout_latchup.py measures each part of active in every drawn cell
against its tie, for LU.b and for the PMOS rows' LU.a.
