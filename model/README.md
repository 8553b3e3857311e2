# Loop model

The loop is modelled three ways. `linear_loop.py` is the phase-domain loop in Python. `behavioural.py` writes a behavioural ngspice deck of the PLL alone, which the loop bench runs beside the transistors to compare step responses. The model bench (`benches/model.py`) fits a fuller behavioural loop to the blocks at its corner and runs it with the control logic co-simulated in Icarus, through a cold start, a forced relock, a lost reference and a temperature ramp. All three share the oscillator `gazfa_vco.va`, which `make -C model osdi` builds into build/osdi.

## Model bench

At its corner the bench measures the blocks on transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, builds the corner model (`corner.py`), takes margin and bandwidth from the linear loop at the lock point, runs the co-simulated loop twice (`cosim.py` with `cosim_top.sv` and `synthesizer.sv`), and ends with the noise budget (`noise.py`). It prints every figure as `name = number`, and exits non-zero when a deck fails, a figure can't be measured or the noise budget fails.

    python3 tools/hand_run.py typical build/model/model_typical -- python3 benches/model.py

runs it by hand (`make -C model bench CORNER=slow` does the same), and `make -C model plot` draws the cold start of that run into doc/plots/cold_start_typical.png.

### Block measurements

| Block | Deck | Taken into the model |
|---|---|---|
| Pump and bias | the pump bench's DC deck | up and down current at 0.35, 0.425 and 0.50 V, leakage with PUMP_EN low, VHOLD |
| VHOLD buffer | bias cell with its loads, a DC sweep of a source on VHOLD | output current against output voltage |
| Hold switches | filter with HOLD at VDD, VHOLD forced and VCTRL 5 mV below it, one DC point | resistance of each switch, from the current and the C1 node's voltage |
| Filter | the filter block of the netlist | R, C1 and C2, scaled by rscale and cscale |
| Ring, every band | `ring.frequencies` at the measured VHOLD | each band's frequency, and the band in use (nearest 2.5 GHz) |
| Ring, drift | the band in use at -20 C and 110 C, at VHOLD | frequency at each end over that at the corner's temperature |
| Ring, window ends | `ring.frequencies` at 0.35 V and 0.50 V | the bands that a search can end in, at the corner's temperature or at -20 C, with their neighbours |
| Ring, below the window | one transient of the band in use, VCTRL stepped to 0.31, 0.27 and 0.24 V | frequency at each step, or stopped |
| Ring, buffers and divider | one transient at the model's lock point, then VCTRL 20 mV higher | ring frequency there, buffer and divider delays, the ring's DC load, and its incremental load from the two levels |
| Regulator | `regulator.regulator_bandwidth` with those two loads | -3 dB bandwidth (the model's pole) |

Every VCTRL in the ring's rows is the regulator's input, so the tuning curve holds the regulator's DC transfer and the model's regulator carries only its pole.

The regulator's AC deck carries the ring as the regulator bench does: its DC resistance, and an AC-coupled branch that brings the small-signal load down to the ring's incremental resistance. With the DC resistance alone the closed loop of the earlier regulator peaked 8 to 10 dB and the model took a pole of 360 to 811 MHz from a response that the running ring never shows. The regulator's own loop, at every load from no load to band 0 at the window top, is judged by the regulator bench (row regulator_margin), not by the model.

Below the window a step counts as running when it holds three whole periods (at least 0.3 GHz in its 10 ns window) that agree within 10%, with P0 - P4 swinging at least 1.5 times VREG. A slower ring, or one that dies away, counts as stopped. The limit is looser than the ring bench's 0.5% in the window, because VREG still rings a little there, and a ring that crawls below 0.3 GHz is taken as stopped, so the model never runs where the transistors don't.

The window ends are measured only for the bands that can leave VHOLD in a run. The search counts every band at VHOLD with the pump off, so a band that no search ends in is never used away from VHOLD, and the model holds its VHOLD ratio across the window. Measuring all sixteen bands at both ends would add several minutes a corner.

### Corner model

| Block | Model |
|---|---|
| Reference | 250 MHz pulse, 10 ps edges, times a gate that the top closes and opens 25 ps after falling edges of the pulse |
| Control logic | `gazfa_logic` from rtl/, co-simulated through d_cosim in Icarus |
| PFD | two XSPICE flip-flops reset through an AND gate, 40 ps reset pulse |
| Pump | measured up and down currents against VCTRL, held at the window's ends, times PUMP_EN, and the measured leakage while PUMP_EN is low |
| Filter | R, C1 and C2, each capacitor with a hold switch (a resistor times HOLD) to the VHOLD node |
| VHOLD buffer | the measured output current against voltage into a 5 pF node |
| Regulator | unity gain and one pole at the measured -3 dB bandwidth |
| Oscillator | `gazfa_vco.va` with the measured tuning curve, band table and drift, temperature on its `temp` node |
| Divider | ADC bridge on P0 and an XSPICE divide-by-10, delay of buffer and divider together |
| Synthesizer | `synthesizer.sv` in the same image as the logic: pointer with SAFE taken through two flops on LOAD, 8:1 mux and toggle on the eight phases, giving CLK_OUT and QUARTER, with the logic's I and C |

Only one Icarus instance can run in a deck, so the top `model_cosim` holds the logic, the synthesizer and the run's own register writes in one image. Its ports are one input vector (REF, FB, the reference source, P7 to P0) and one output vector (BAND, HOLD, PUMP_EN, SAFE, LOCKED, REF_LOST, CLK_OUT, QUARTER, RSTB, REF gate, MARK, DONE, the sequencer state from STATUS and I), and `cosim.INPUTS` and `cosim.OUTPUTS` name their bits from the most significant. The image is compiled into build/model/cosim under a name made from its sources, so corners that run at once share it. Every delay is set in the deck: 1 ps in the ADC bridges, 15 ps edges into the analog model, and 25 ps in d_cosim, the largest step, so that no output of the logic cuts an analog step short. Every output of the top changes at an input edge as well, because ngspice stepped back behind Icarus in both cases (doc/failures/model-cosim-time-reversal.md).

### Oscillator

`gazfa_vco` is a phase integrator with smooth outputs. It uses no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them and then gives wrong results. Its ports are those of the ring and a `temp` node, whose voltage is the temperature in C. The parameters of the first cut keep their meaning and their defaults give the first cut's behaviour, so the loop bench's deck behaves as before with `temp` tied to ground. The bench sets these as well:

| Parameter | Meaning |
|---|---|
| points, v1..v8, f1..f8, d1..d8 | the band in use as a monotone cubic through the measured points with their slopes, straight on above the last |
| v_stop, stop_width | zero frequency below the lowest running point, over a tanh 0.3 mV wide centred 0.9 mV below it |
| band_table, table_low, table_high, bandK_low, bandK_hold, bandK_high | band K's frequency over the band in use's at 0.35 V, VHOLD and 0.50 V, straight between and flat outside, chosen by the nearest whole code |
| temp_nominal, temp_cold, temp_hot, ratio_cold, ratio_hot | the measured drift, straight from the corner's temperature to each end |
| edge_step | a step that ends 0.5 ps after every phase edge |

With `edge_step` at 1 ps every phase edge reaches the digital side exactly 1.5 ps after its crossing, so periods and the PFD's phase errors are exact to 0.01 ps, while the largest step is 25 ps. A 1 ps largest step did the same at about ten times the CPU time (doc/failures/model-cosim-time.md).

### Runs

| Run | Sequence | Length |
|---|---|---|
| disturbances | VCTRL and C1 from 0 V, RSTB at the fifth reference edge, cold start at the corner's temperature, 300 ns locked, CONTROL.relock written, 300 ns locked, reference stopped for 250 periods (1 us), relock, 300 ns locked | ends when the top raises DONE, about 7.5 us |
| temperature | cold start at -20 C, then a ramp to 110 C from 3.5 us to 9.5 us, and 0.5 us at 110 C | 10 us |

The ramp is far faster than any real change of temperature, so the loop's phase lags by Ctot x (df/dt) x Tref / (Kvco x Icp) during it, about 180 ps at the slow corner. That moves no count of the lock detector, and the run shows that the window holds the whole drift. Only the oscillator follows the temperature node, and every other block keeps its values at the corner's own temperature.

### Figures

| Figure | Definition |
|---|---|
| lock_us | RSTB rising to LOCKED rising, cold start |
| first_window_us | RSTB rising to the sequencer's entry into the search (state 2 in STATUS) |
| precharge_us | RSTB rising until VCTRL and C1 stay within 1 mV of VHOLD (printed when they do so before the first window, with precharge_settled) |
| relock_us | the REF edge that takes the relock write to LOCKED rising again |
| ref_lost_latency_ns | last REF rising edge to REF_LOST rising |
| ref_lost_droop_mv | VCTRL when the reference stops less VCTRL 1 us later, when it restarts (ref_lost_dip_mv is the largest fall in between, while the PFD still pumps down) |
| ref_relock_us | restart of the reference to LOCKED rising |
| temperature_ramp_locked | 1 when LOCKED is high at the start of the ramp and never falls to the end of the run |
| min_period_ps | shortest CLK_OUT period, rising edge to rising edge, of both runs after RSTB |
| quarter_min_safe_ns, quarter_min_locked_ns | shortest QUARTER period with SAFE high over the whole period, and of the others, in which the synth logic runs |
| quarter_violations | QUARTER periods under 2 ns with SAFE high, and under 1.96 ns otherwise (review F8) |
| phase_margin_deg, bandwidth_mhz | linear loop at the lock point, gain from the tuning curve there, the regulator's pole and half a reference period of delay |
| jitter_ps, frac_spur_dbc | from `noise.budget`, with its book printed as noise_* lines |

### Results

From `signoff sim signoff/gazfa.toml model --corner CORNER --out build/final/model_CORNER`, the three corners run side by side, on the schematic blocks of this tree and the control logic of rtl/ (the sequencer with SAFE_WAIT). Every figure of the runs is from the model fitted at that corner, and the noise figures are the budget's estimates (doc/noise_budget.md). The CPU times are those of the bench and its child processes, on a machine shared with other runs.

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Cold-start lock, RSTB to LOCKED (model.lock_us) | <= 3 us | 1.902 us | 1.902 us | 2.030 us |
| Shortest CLK_OUT period, both runs (model.min_period_ps) | >= 490 ps | 499.0 ps | 498.5 ps | 499.5 ps |
| Phase margin, linear loop at the lock point (model.phase_margin_deg) | >= 45 deg (55 typical) | 65.8 deg | 64.1 deg | 65.4 deg |
| Unity-gain frequency (model.bandwidth_mhz) | 2.5 to 10 MHz (4 to 6 typical) | 5.08 MHz | 5.56 MHz | 4.93 MHz |
| Random jitter, 10 kHz to 100 MHz, estimate (model.jitter_ps) | <= 5 ps | 2.57 ps | 3.00 ps | 2.31 ps |
| Book: ring, regulator, filter resistor, pump and bias, reference |  | 1.50, 1.11, 1.67, 0.40, 0.38 ps | 2.04, 1.21, 1.71, 0.56, 0.39 ps | 1.20, 1.03, 1.61, 0.32, 0.38 ps |
| Fractional spur at FREQ 10.1 with dither (model.frac_spur_dbc, stretch) | <= -35 dBc | -20.05 dBc | -20.05 dBc | -20.05 dBc |
| Forced relock, write to LOCKED |  | 1.912 us | 1.784 us | 2.040 us |
| REF_LOST after the last REF edge |  | 40.2 ns | 40.4 ns | 40.3 ns |
| VCTRL droop over 1 us without REF | < 5 mV (review F5) | 4.11 mV | 3.96 mV | 4.62 mV |
| Relock after REF returns |  | 1.918 us | 1.790 us | 2.046 us |
| Lock held through -20 C to 110 C after a cold lock at -20 C | 1 (review R8) | 1 | 1 | 1 |
| Band and VCTRL of that lock, at -20 C and at 110 C | 0.35 to 0.50 V | 6, 0.4245 V to 0.4051 V | 0, 0.4297 V to 0.3949 V | 15, 0.4292 V to 0.4177 V |
| First count window after RSTB |  | 0.410 us | 0.410 us | 0.410 us |
| VCTRL and C1 within 1 mV of VHOLD after RSTB | before the first window | 0.089 us | 0.154 us | 0.050 us |
| Shortest QUARTER period, SAFE high | >= 2 ns | 2.832 ns | 3.030 ns | 2.337 ns |
| Shortest QUARTER period, otherwise | >= 1.96 ns (review F8) | 1.998 ns | 1.996 ns | 1.999 ns |
| QUARTER periods under their bound | 0 | 0 | 0 | 0 |
| VREG noise at 1 MHz and 10 MHz (regulator bench's .noise deck in the noise budget, noise_vreg_noise_1mhz_nv and _10mhz_nv) |  | 1.82, 1.81 nV/rtHz | 2.38, 2.35 nV/rtHz | 1.51, 1.50 nV/rtHz |
| CPU: block measurements, model runs, noise budget, whole bench (bench_cpu_s) |  | 809 s, 232 s, 525 s, 26.1 min | 797 s, 220 s, 518 s, 25.6 min | 726 s, 274 s, 542 s, 25.7 min |

| Fitted | Typical | Slow | Fast |
|---|---|---|---|
| Band in use, and the band that a search at -20 C ends in | 7, 6 | 1, 0 | 15, 15 |
| VHOLD | 0.4252 V | 0.4040 V | 0.4463 V |
| Lock point and the ring there on transistors | 0.4242 V, 2.5010 GHz | 0.4037 V, 2.4960 GHz | 0.4292 V, 2.4990 GHz |
| Gain at the lock point | 15.61 GHz/V | 13.76 GHz/V | 17.24 GHz/V |
| Lowest running VCTRL of the band in use, and its frequency | 0.27 V, 0.425 GHz | 0.24 V, 0.543 GHz | 0.31 V, 0.657 GHz |
| Drift at -20 C and at 110 C | -3.7%, +9.7% | -16.6%, (corner) | (corner), +8.7% |
| Pump current and mismatch at the lock point | 40.13 uA, -0.001% | 44.31 uA, -0.015% | 40.76 uA, -0.002% |
| Pump leakage with PUMP_EN low | 0.78 nA | 42.04 nA | -0.02 nA |
| Filter R, C1, C2 | 526 ohm, 343.0 pF, 11.00 pF | 605 ohm, 377.3 pF, 12.10 pF | 447 ohm, 308.7 pF, 9.90 pF |
| Hold switches, C1 and VCTRL | 29.1 ohm, 1815 ohm | 38.2 ohm, 2409 ohm | 19.5 ohm, 1200 ohm |
| VHOLD buffer current at 0 V | 3.55 mA | 2.40 mA | 5.12 mA |
| Regulator pole (-3 dB) and peaking | 559 MHz, 9.1 dB | 360 MHz, 7.6 dB | 811 MHz, 9.9 dB |
| Buffer and divider delay | 15.5 ps, 43.6 ps | 17.2 ps, 57.1 ps | 14.4 ps, 34.4 ps |

Notes on these runs:

- These runs predate the regulator's zero resistor and the ring's incremental load in the model's regulator deck. With both (commit cbcf8d6), `make model CORNER=typical` fitted a regulator pole of 1509 MHz with no peaking, and gave 66.15 deg, 5.089 MHz, 2.453 ps (1.111 ps from the regulator) and 1.902 us. Slow and fast were not run again.
- Every row of the model bench is met at every corner, and the fractional spur misses its stretch limit at all three (doc/attempts/fractional_spur.md). Those runs had the paired dither. With the independent dither, now the synth logic's default, the model bench gives -47.55 dBc at typical and fast (doc/attempts/fractional_spur.md).
- An earlier set of runs, before the sequencer's SAFE_WAIT state, gave 405.9 ps and a QUARTER period of 1.740 ns at the fast corner's forced relock, because BAND 8 and HOLD moved before the pointer had taken SAFE (doc/failures/model-relock-short-period.md, doc/attempts/no_short_cycle.md).
- The slow corner's jitter (3.00 ps) is above the hand run of the budget alone (2.70 ps), because the bench fits its own lock point and band (band 1 at 0.4037 V, against band 3 at 0.4222 V), where the ring's sensitivity is higher and its line 2.04 ps.
- At slow the band sweep at -20 C found one window unsettled (band 1 at 0.4040 V, periods spread by 0.87%) and settled it in the second sweep with the waits doubled, as the ring bench does.
- The VCTRL droop over a stopped reference comes almost whole from the 40 ns in which the PFD still pumps down before REF_LOST turns the pump off, and uses 79% to 92% of the 5 mV.
- Every lock time is 1.774, 1.902 or 2.030 us, 32 reference cycles apart, because LOCKED can only rise at the end of one of the lock detector's 32-cycle windows, which follow the sequencer's fixed slots.
- The whole bench takes about 20 to 26 minutes of CPU at each corner. About half of the block measurements is the band sweep at VHOLD, and the noise budget takes 7 to 9 minutes, most of it the ring's impulse sensitivity.
- At typical the ring's kicked run is at 4 ps, and at 2 ps where ngspice gives up. Slow and fast keep 2 ps, because at slow the 4 ps run read the ring's sensitivity 7.7% high and at fast it gave up with both starts (doc/noise_budget.md, doc/failures/model-coarse-ring-steps.md). `make model CORNER=typical` at commit 08c40d4 gave every figure of the block measurements, the linear loop and the runs exactly as the sign-off run of 25fe4fe, the jitter at 2.454 ps against 2.453 ps and the ring's line at 1.296 ps against 1.293 ps. It took 1314 s of CPU against 1455 s (block measurements 723 s, runs 163 s, noise budget 428 s of which the kicked run 346 s), on a machine loaded to 9 to 11 runnable processes on its 8 cores, so its CPU times read high.
- The bench runs its independent decks on three workers (GAZFA_MODEL_WORKERS; with 1 they run one at a time). The fit's steps run as their inputs allow: the drift sweeps beside the stairs, the window ends once the drift is known, the ring's kicked run beside the lock point, and the co-simulated runs beside the rest of the noise budget. `make model CORNER=typical` at commit d8264ae took 705.8 s of wall time and 1151 s of CPU (the fit 562.5 s, then lock point, regulator, runs and noise budget together 588.7 s), with every figure as in the sequential run. The CPU of overlapping steps can't be split, so the bench prints measure_cpu_s for the fit, tail_cpu_s for the rest and bench_wall_s.
- The block measurements hold little settling that their windows don't need. In the sign-off run's band sweep at VHOLD (typical) every band's period came within 0.05% of its final value 0.3 to 1.3 ns before its window opened, and the ring's decks give up at steps above 4 ps.

### CPU time

We profiled the bench at typical on one worker (`GAZFA_MODEL_WORKERS=1 python3 tools/hand_run.py typical
build/model_base -- python3 benches/model.py` at commit 2e67e22), sampling every ngspice process's CPU
time every 2 s. The machine ran four to ten other processes on its 8 cores meanwhile. The bench took
461.7 s of CPU (bench_cpu_s) and 468.7 s of wall time. Every row's figure equalled that of the sign-off run of commit 90e011b, but
quarter_violations came out 1: in the disturbance run a QUARTER period of 1.99978 ns starting at
2.229 us counts as one with SAFE high against the 2 ns bound. Since commit 2e67e22 the synth logic
takes SAFE through two QUARTER flops, so it still runs the programmed word (FREQ 10.0, a 2.0 ns
QUARTER period) for up to two periods after SAFE rises. We read the count as quarter_classes
not allowing for that latency rather than a short cycle. The row no_short_cycle (min_period_ps 499.3 ps) is not affected.

| Part | Decks | CPU (s) |
|---|---|---|
| Block measurements (measure_cpu_s, 216.6 s) | band sweep at VHOLD, every band | 91 |
| | window ends at 350 and 500 mV, bands 5 to 8 | 56 |
| | stairs below the window | 45 |
| | drift at -20 C and 110 C | 17 |
| | pump, hold path | under 2 |
| Lock point and regulator | lock deck with the divider | 32 |
| Model runs | disturbances (15 us), temperature ramp (10 us) | 39, 38 |
| Noise budget | ring's kicked run (24 kicks, 4 ps), its free period | 92, 11 |
| | PFD overlap (0.5 ps steps) | 16 |
| | gate noise, pump, regulator and synthesizer books | under 4 |
| Python, image build and reading of the waves | | about 20 |

No deck ran twice and no retry was needed. Every deck gives a figure or a check of the bench, so we
cut none of them: a shorter kicked run, shorter stair windows or coarser steps each move a figure
(the ring's line, the running curve below the window, the PFD overlap), and the slow and fast
corners already need 2 ps for the ring where typical runs at 4 ps (doc/failures/model-coarse-ring-steps.md).
The band sweeps and the drift runs are the ring bench's own code (benches/ring.py). The 19 to 26 CPU
minutes a corner of the CI timing record are those of a sign-off in which about twenty runs share the
8 cores, which stretches the CPU time of every deck by about 2.5 against this run.

### Planted fault

The fault `pump_bias_diode` of signoff/gazfa.toml (tests/faults/pump_bias_diode.patch) draws the pump's bias diode with 2 fins instead of 4, so every mirror of the pump carries twice its current. It is aimed at bandwidth_typical, so that its rerun is the model bench at typical alone. We ran the bench by hand at typical in a patched copy of commit 69861ef (`python3 tools/hand_run.py typical build/model/typical -- python3 benches/model.py`), beside the clean `make model CORNER=typical` of commit 08c40d4, which differs only in the image path of the co-simulation:

| Figure | Clean | Fault |
|---|---|---|
| Pump current at the lock point (icp_ua) | 40.14 uA | 76.89 uA |
| Unity-gain frequency (bandwidth_mhz), row 4 to 6 MHz | 5.089 MHz | 9.314 MHz |
| Phase margin (phase_margin_deg), row at least 55 deg | 66.15 deg | 59.37 deg |
| Cold-start lock (lock_us) | 1.902 us | 1.902 us |
| Random jitter, estimate (jitter_ps) | 2.454 ps | 1.938 ps |

The faulted bench ran to its end and printed every figure, so the row fails on its figure and not on a crash.

## Linear loop

The filter is series R with C1, and C2 across both, placed for a crossover fc with its zero at fc/x and its pole at fc*x:

    Ctot = C1 + C2 = Icp * Kvco * x / (N * (2 * pi * fc)^2),   C1/C2 = x^2 - 1,   R = x / (2 * pi * fc * C1)

Kvco is in Hz/V, so the open loop is G(s) = Icp * Kvco * Z(s) / (N * s), times the regulator's single pole and exp(-s * Td) for the PFD's sampling delay (Td = half a reference period, 2 ns). Bandwidth is the open-loop unity-gain frequency, and the margin is read there. The closed-loop phase-step response uses a second-order Pade section for the delay.

    python3 model/linear_loop.py --icp 40e-6 --kvco 3e9

prints the filter, margin and bandwidth for any Icp and Kvco (`--fc`, `--x`, `--pole` and `--delay` change the rest).

## Behavioural loop of the loop bench

| Block | Model |
|---|---|
| Reference | 250 MHz pulse, 10 ps edges |
| PFD | Two XSPICE flip-flops reset through an AND gate, reset pulse `reset_delay` |
| Pump | B-source, UP and DN currents Icp (1 +- mismatch/2), driven by the PFD through 10 ps DAC edges |
| Filter | R, C1 and C2, both capacitors started at `vctrl0` |
| Regulator | Unity gain and one pole at `regulator_pole` |
| Oscillator | `gazfa_vco.va` with its first-cut quadratic and band step, `temp` tied to ground |
| Divider | ADC bridge on P0 and an XSPICE divide-by-N, delay `divider_delay` in all |

The run starts with `uic` from the capacitor voltages and a first FB edge placed `phase_error0` after its REF edge. It returns one phase error for each REF rising edge (FB rising edge minus REF rising edge, positive when FB is late), the FB count of each reference cycle, and VCTRL every nanosecond. The deck, its log, `edges.txt` and `phase_errors.csv` stay in the run folder. This deck keeps the 1 ps largest step of its first version, at about 15 s of CPU per microsecond of loop time, so that the loop bench's comparison does not move.

With the first-cut values (R 2.70 kohm, C1 66.8 pF, C2 2.14 pF, Icp 40 uA, Kvco 3 GHz/V, regulator pole 50 MHz, PFD delay 2 ns), `python3 model/gazfa_model.py` gives these (model). Lock means every phase error under 5 ps over the last 20 reference cycles with one FB edge in each, and the lock time is the REF edge after which no error reaches 5 ps again.

| Figure | Value |
|---|---|
| Phase margin and bandwidth (linear) | 60.7 deg, 4.98 MHz |
| Lock from a 100 ps phase step at VHOLD | 282 ns |
| Overshoot of that step | -13 ps at 128 ns |
| Largest difference from the linear loop's response | 4.1% of the step |
| Lock from f_hold 3% low at VHOLD | 830 ns (VCTRL settles at 0.450 V) |

The slow zero (0.88 MHz) sets the tail of a frequency pull-in. From a 3% error the phase error peaks near 820 ps and needs about 0.83 us to stay under 5 ps.

### Parameters

`LoopParameters` holds every value that a fit can set. The defaults are the first cut at typical.

| Parameter | Default | Unit | Fitted from |
|---|---|---|---|
| kvco | 3e9 | Hz/V | ring bench, band in use (`fit_tuning_curve`) |
| kvco2 | 0 | Hz/V^2 | ring bench, band in use (`fit_tuning_curve`) |
| f_hold | 2.5e9 | Hz | ring bench, frequency at VHOLD in the band in use |
| band | 8 | code | band search |
| icp | 40e-6 | A | pump bench |
| mismatch | 0 | (Iup - Idn)/Icp | pump bench |
| regulator_pole | 50e6 | Hz | regulator response |
| divider_delay | 20e-12 | s | buffer and divider, P0 edge to FB edge |
| reset_delay | 40e-12 | s | PFD bench, width of the reset pulse |
| r, c1, c2 | 2.70e3, 66.8e-12, 2.14e-12 | ohm, F | the filter in use, scaled by the corner |
| vctrl0 | 0.425 | V | start of the run (VHOLD, or the lock point found by the loop bench) |
| phase_error0 | 100e-12 | s | start of the run, FB late positive |
| vhold | 0.425 | V | VCTRL at which the oscillator runs at f_hold (the model bench uses the measured VHOLD) |

The functions of `gazfa_model.py` that the benches use:

| Function | Returns |
|---|---|
| `filter_for(icp, kvco)` | R, C1 and C2 for the crossover and x of the plan |
| `margin_and_bandwidth(parameters)` | phase margin and unity-gain frequency, with the tuning curve's gain at the lock point |
| `run_loop(parameters, folder, cycles)` | REF edges, one phase error a cycle, FB counts and VCTRL |
| `agreement_pct(reference, other)` | largest difference of two phase-error sequences from the same REF edge, in percent of the reference's peak |
| `step_agreement(parameters, transistor_errors, folder)` | the model run from the transistor run's first error for as many cycles, and its agreement |
| `fit_tuning_curve(vctrl, frequency)` | f_hold, kvco and kvco2 of one band in the control window |
| `regulator_pole(time, vreg)` | single-pole frequency from VREG's 63% point after a VCTRL step |

`python3 model/gazfa_model.py` runs the first cut at typical (phase step and a 3% frequency error). The tests of all three models are `tests/test_loop_math.py`, `tests/test_model.py` and `tests/test_model_*.py`, and `make -C model test` runs them.
