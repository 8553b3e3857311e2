# Noise budget

The budget keeps two books. The random book is the rms jitter of the 2.5 GHz ring, integrated from 10 kHz to 100 MHz, with one line for each source: the ring, the regulator, the filter resistor, the pump with the bias cell, and the reference. The deterministic book is the synthesizer's interleaving of its two periods T_S = I x 50 ps and T_L = (I + 1) x 50 ps, and the spur that it makes at FREQ 10.1, with and without the dither.

ngspice has no periodic noise analysis, and its devices make no noise in a transient. Every random figure here is therefore an estimate, built from simulated sensitivities (the ring's impulse response to small charge kicks) and from the small-signal noise of each block at its operating point (.noise), shaped by the linear loop. It is never the jitter of a noiseless transient.

The code is `model/noise.py` (loop shaping, the block decks, the book), `model/isf.py` (the ring) and `model/interleaving.py` (the deterministic book). The model bench calls `noise.budget(parameters, folder, vctrl, band)` with the loop fitted at its corner, and `python3 model/noise.py` under `tools/hand_run.py` measures the loop itself and prints the book as `name = number` lines.

## Loop shaping

Each source reaches the output phase through the open loop G of `model/linear_loop.py`, with the fitted Icp, the ring's gain at the lock point, R, C1, C2, the regulator's measured pole and the PFD's half-period sampling delay. Phase noise is one-sided (rad^2/Hz), and the jitter is the square root of its integral over the band divided by 2 pi x 2.5 GHz.

| Source | Enters as | Output phase noise |
|---|---|---|
| Ring | free-running phase noise S_ring | S_ring / \|1 + G\|^2 |
| Regulator | VREG noise S_v, after the regulator | S_v (Kvco / f)^2 / \|1 + G\|^2 |
| Filter resistor | 4kTR in series with R, seen at VCTRL as (C1 / Ctot) / (1 + s R C1 C2 / Ctot) | S_vctrl \|H_reg\|^2 (Kvco / f)^2 / \|1 + G\|^2 |
| Pump and bias | pump output current noise S_i | S_i (2 pi N / Icp)^2 \|G / (1 + G)\|^2 |
| Reference | reference phase noise S_ref | N^2 S_ref \|G / (1 + G)\|^2 |

The filter resistor uses the closed form 4kTR at the corner's temperature, with R scaled by the corner. Its line agrees with the review's hand figure (1.71 ps at typical).

## Ring

### Impulse sensitivity

The ring is simulated as the ring bench builds it (bias, regulator, ring and the eight buffers, each loaded by a mux input and an isolating inverter) at the corner's lock point and band. Two identical copies sit in one transient, so both see the same time steps and the numerical error of their edges cancels in the difference. One copy is left alone, and the other gets 24 triangular current kicks of 0.3 fC (6 ps wide, about 1% of a node's charge swing) into P0, spaced 2 + 1/24 periods apart. The kicks are placed on the period of a short run of the quiet copy alone, because a period 1% off the guess moves each kick by 2% of a cycle and leaves gaps in the cycle. The hand run of the budget keeps a 2 ps step, 200 steps a cycle. At typical the model bench runs both at 4 ps, and repeats them at 2 ps in a folder of its own (step_2ps) where ngspice gives up at every start. Because the copies share every step, the coarser step moved little there: the 4 ps run read h rms 445.4 s/C and a ring line of 1.296 ps against 447.5 s/C and 1.293 ps at 2 ps, and h mean -2.3 against -13.3 s/C, under 3% of the rms in both, and its kicked run took 346 s of CPU against 469 s. At slow the same change read h rms 618.7 against 574.4 s/C and the ring's line 1.642 against 1.537 ps (jitter 2.738 against 2.676 ps), more than the bench's run-to-run spread, and at fast both starts gave up at 4 ps, so slow and fast keep 2 ps. The 2 ps figures are from the sign-off run of commit 25fe4fe and the 4 ps ones from `make model CORNER=typical` at commit 08c40d4 and `make model CORNER=slow` at commit 506bd82, all of them model bench runs.

The period run and the two-copy run are built by one function from the same copy, start, options and step, and differ only in the copies placed and the kick source. Both copies must start alike:

- The seeded start, tried first, runs from the balanced operating point and puts a 3 fC triangular pulse, 20 ps wide, into P0 of every copy at 20 ps. The pulse is far above the solver's rounding error, so the copies grow into one phase, and the period settles within the same 6 ns as after the .ic start.
- The kicked start sets P0 and P1 low and P4 and P5 at VCTRL by .ic in every copy. Where ngspice gives up on either run of the seeded start, both runs are repeated with this one.

Each attempt keeps its own deck, log and data in the ring folder (period_seeded, kicks_seeded and so on). A start from numerical noise alone is never used, because each copy then grows into its own phase. The copies' edges must agree to 10 fs over the cycle before the first kick, or the run fails. They agree to better than 0.1 fs in the runs below (ring_copy_offset_fs).

The edges are the zero crossings of P(k) - P(k+4) for k = 0 to 3, rising and falling, eight a cycle. Only the edges from two periods before the first kick on are paired, because before the seed pulse P0 - P4 sits at zero and crosses it on rounding error alone. For each kick the shift is the change of the mean edge-time difference (kicked minus quiet) over the last cycle before the next kick, against the cycle before the kick. Dividing by the charge gives the edge shift per unit charge h (s/C) at the kick's position in the cycle, measured from the kicked copy's own P0 - P4 rising edge. This is the impulse sensitivity function of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998) in time units, and their dimensionless ISF is h x q_max x 2 pi f0.

Part of each kick's shift arrives later, through VREG, and some of it is still moving when the next kick's window closes. That part is then counted one position later, which smooths h by 1/24 of a cycle but keeps its mean. We checked both choices at typical (band 7, 0.4229 V), with the kicked start:

| Run | h rms (s/C) | h mean (s/C) | L(1 MHz), free ring |
|---|---|---|---|
| 0.3 fC, spacing 2 + 1/24 (the bench) | 464 | -22 | -92.03 dBc/Hz |
| 0.6 fC, spacing 2 + 1/24 | 463 | -18 | -92.02 dBc/Hz |
| 0.3 fC, spacing 3 + 1/24 | 454 | -12 | -92.40 dBc/Hz |

Doubling the charge moves the result by 0.01 dB, so the kicks are small. A third cycle between kicks lowers it by 0.4 dB, so the bench's spacing errs high by about 5% in jitter, which we accept for a third less run time. The three runs call `isf.measure_ring` with these settings on one copy of the netlist (schematic). `python3 tools/hand_run.py typical build/noise/isf_check -- python3 model/isf.py --band 7 --vctrl 0.4229 --charge 0.6e-15` (or `--spacing 3`) repeats one of them.

### Device noise

The noise sources are taken at 32 points of the quiet copy's last cycle. At each point one ring NAND gate (X0a, which drives P0) is frozen at that point's DATA, CROSS, OUT and VREG voltages, with its stack node left free, and OUT is held through a 0 V source. A .noise sweep of each frozen gate gives the short-circuit noise current into OUT by device (the two PMOS and the two stacked NMOS), split into flicker (the 1/f part that BSIM-CMG reports) and white (the rest, taken as the median from 10 MHz to 1 GHz). The output is sensed through a current-controlled voltage source of 1 ohm, since ngspice accepts only a voltage as the output of .noise.

The eight gates are alike and each drives its own node, so the ring's free-running phase noise is eight times one gate's:

    S_ring(f) = (f0 / f)^2 x 8 x [ sum_d mean(h^2 W_d) + sum_d mean(h sqrt(F_d(f)))^2 ]

where W_d is device d's white density and F_d(f) its flicker density at each point of the cycle. White noise is weighted by the mean square of h, and flicker, which is slow against the cycle, by the square of the mean of h times the noise amplitude, so a device whose flicker is on only while h has one sign still counts.

The following are left out and stated here: the band switches and the weak pull-ups of the band capacitors (their noise reaches the node only through the capacitors), the buffers' own noise after the ring, and the change of the stack node's transfer above 1 GHz. VREG is held in the frozen gates, since its noise is the regulator's line.

## Regulator

The VREG noise comes from `vreg_noise` of `benches/regulator.py`, the regulator bench's own deck, so it follows whatever `spice/regulator.sp` holds at run time. The regulator runs at the lock point's VCTRL with the ring as its DC load, VREG over the ring's average current from the quiet copy of the kicked run (631 ohm at typical), and the bias cell supplies IREG. A second sweep of the same deck with device spectra splits the VREG noise into the regulator's own devices and the bias cell's, and the bias cell's share goes to the pump and bias line.

## Pump and bias

The pump and the bias cell are run with UP and DN both asserted and VCTRL held at the lock point through a 0 V source, and the output current noise is read from the output spectrum, not from the per-device totals that ngspice prints for such a run, which are input-referred. The device spectra of the sweep's spectrum plot are output-referred, and the budget checks that they add up to the output spectrum within 2% before it uses them to split the pump from the bias cell and flicker from white. In lock both currents reach VCTRL only while UP and DN overlap, for the PFD's reset pulse in each reference cycle, so the current noise is scaled by the on fraction d = overlap x 250 MHz. White noise keeps d of its power and flicker, which is slow against the reference, keeps d^2. The overlap is the PFD bench's UP and DN overlap at zero offset, with the pump attached (53.4 ps at typical, d = 1.33%). The on fraction takes the pump's white noise down by a factor of about 9 in jitter, so the overlap must come from the PFD bench at the same corner. `noise.budget` takes it as its `overlap` argument (s). Where the argument is left out, the budget runs the PFD bench's deck at the corner itself (about 40 s of CPU), because the `reset_delay` of the loop parameters defaults to 40 ps and is not a measurement. The hand run passes the overlap that it measured for the loop.

The line holds three parts: the pump's own devices, the bias cell through IPUMP (both from the pump deck) and the bias cell through IREG (from the regulator deck).

## Reference

The reference is a clean 250 MHz source whose phase noise the datasheet states as an assumption: a floor of -140 dBc/Hz with a 1/f corner at 1 MHz (-120 dBc/Hz at 10 kHz, -137 dBc/Hz at 1 MHz). It reaches the output as N^2 (+20 dB) inside the loop bandwidth.

## Results

Each corner was run by hand with `python3 tools/hand_run.py CORNER build/noise/budget_CORNER -- python3 model/noise.py`, which first measures the loop at that corner with the project's benches (band in use and lock point from the ring bench's curves, Icp from the pump's DC deck, the regulator pole from the ring bench's VREG step, the PFD overlap from the PFD bench) and then runs the budget. Every figure is from the schematic, shaped by the linear loop, and is an estimate in the sense above.

| Line (ps rms, 10 kHz to 100 MHz) | Plan | Typical | Slow | Fast |
|---|---|---|---|---|
| Ring | 2.0 | 1.32 | 1.70 | 1.20 |
| Regulator | 2.0 | 1.12 | 1.14 | 1.04 |
| Filter resistor | 1.7 | 1.68 | 1.63 | 1.61 |
| Pump and bias | 0.4 | 0.40 | 0.55 | 0.32 |
| Reference (assumed profile) | 1.0 | 0.38 | 0.38 | 0.38 |
| RSS (model.jitter_ps) | 3.5, limit 5 | 2.47 | 2.70 | 2.31 |

| Loop and source figures | Typical | Slow | Fast |
|---|---|---|---|
| Band in use, lock point | 7, 0.4240 V | 3, 0.4222 V | 14, 0.4261 V |
| Kvco at the lock point | 15.6 GHz/V | 12.6 GHz/V | 17.2 GHz/V |
| Icp, regulator pole | 40.1 uA, 401 MHz | 44.4 uA, 280 MHz | 40.7 uA, 548 MHz |
| Phase margin, bandwidth | 65.6 deg, 5.07 MHz | 64.6 deg, 5.14 MHz | 65.2 deg, 4.92 MHz |
| Free ring L(1 MHz) | -92.6 dBc/Hz | -90.5 dBc/Hz | -93.4 dBc/Hz |
| Ring power, figure of merit | 0.286 mW, 166.0 dB | 0.249 mW, 164.5 dB | 0.357 mW, 165.8 dB |
| h rms, h mean | 465, -6 s/C | 601, -6 s/C | 375, -15 s/C |
| VREG noise at 1 and 10 MHz | 1.82, 1.81 nV/rtHz | 2.39, 2.35 nV/rtHz | 1.51, 1.50 nV/rtHz |
| Ring DC load on VREG | 631 ohm | 722 ohm | 509 ohm |
| Pump noise with UP and DN on, at 10 MHz | 8.41 pA/rtHz | 8.74 pA/rtHz | 8.67 pA/rtHz |
| PFD overlap, on fraction | 53.4 ps, 1.33% | 75.1 ps, 1.88% | 39.6 ps, 0.99% |
| Pump and bias line: pump, bias through IPUMP, bias through IREG | 0.31, 0.01, 0.25 ps | 0.34, 0.02, 0.43 ps | 0.27, 0.00, 0.17 ps |
| CPU time of the budget (one core) | 416 s | 434 s | 437 s |

The random_jitter row (5 ps at the worst corner) is met with 2.70 ps at slow, and every corner is inside the plan's 3.5 ps. The filter resistor is the largest line at typical and fast and the ring at slow, and the regulator, after its redesign for finding F1 of the review of the first loop, sits at about half its 2 ps line. The pump and bias line is 0.55 ps at slow against its 0.4 ps, almost all of it the bias cell's flicker reaching VREG through the regulator's tail current (doc/failures/noise-bias-ireg.md). The CPU time stays under 8 minutes a corner, about 7 of them the ring's kicked run. A repeat of the typical run (`build/noise/budget_typical_final`) found the lock point 0.2 mV higher and gave 2.50 ps, with the ring at 1.37 ps against 1.32 ps.

The model bench runs the same budget at the lock point and band that it fits itself, and there it gave 2.57, 3.00 and 2.31 ps at typical, slow and fast (`signoff sim signoff/gazfa.toml model --corner CORNER --out build/final/model_CORNER`). At slow it locks in band 1 at 0.4037 V, where the ring's line is 2.04 ps, against band 3 at 0.4222 V in the hand run.

![Phase noise by source at typical](plots/phase_noise_typical.png)

The plot is the typical run above, drawn by `python3 model/plot_noise.py build/noise/budget_typical/budget/noise_book.npz doc/plots/phase_noise_typical.png --corner typical`. Below about 200 kHz the assumed reference dominates, and around the loop bandwidth the filter resistor, the ring and the regulator are within a few dB of each other.

## Deterministic book

The period sequence comes from the synth logic itself (`rtl/synth.sv`), run in Icarus by a driver that `model/interleaving.py` writes into the run folder, with the ramp off and SAFE low. The undithered sequence must match a Python copy of the fraction accumulator exactly, and the dithered one a bit-exact Python replay of the accumulator and its LFSR in the mode asked for, or the book fails. The budget and the model bench use the independent dither, the reset mode of the logic. The flying adder's edges fall on the 50 ps grid, so the time error of edge n is its time less n x FREQ x 50 ps, the edge of an ideal clock of period FREQ x 50 ps.

### Spectrum method of model.frac_spur_dbc

- Record: 65536 output cycles (N) at FREQ 10.1 (word 0xA1999A) with D = 0.1 (0x1999A), from the first group after the synth's reset release. The bound is b = min(D, r, 1 - r) = 0.1.
- The time error's least-squares line is removed, so a residual mean frequency of the dither leaves no ramp.
- Window: the five-term flat-top window, normalised by its sum, so a sinusoid reads its own amplitude within 0.02 dB wherever it falls between bins. Its noise bandwidth is 3.77 bins.
- Bins: one bin is 1 / (N x T) = 30.2 kHz at T = 505 ps (1.98 GHz), and the first six bins (DC and the window's main lobe around it) are dropped.
- Carrier and sidebands: a line of peak time deviation A at output period T is a phase deviation 2 pi A / T, and each sideband is pi A / T of the carrier in amplitude, which is the level in dBc read from each bin.
- Spur: the largest bin among the candidates, which are the bins where the undithered sequence has a line within 40 dB of its largest, read in the dithered spectrum, and any bin 15 dB above the median of its 64 neighbours on each side.

With the paired dither the largest candidate is the fractional line at f_out / 10 (198 MHz). With the independent dither that line is gone: the accumulator's phase follows the random walk of the summed offsets, 0.13 rad^2 a cycle at b = 0.1, which spreads the line's power into a hump about 41 MHz wide around 198 MHz, with a peak of about -98 dBc/Hz. The figure then reads that hump in the window's noise bandwidth (114 kHz), about -48 dBc, so its expected value falls 3 dB for each doubling of the record, while one bin of one record scatters by a few dB around it (the records of 32768 and 131072 cycles below). No bin of the 65536-cycle record stands 15 dB above the median of its neighbours (the largest stands 12.1 dB above, at 802 MHz, in the Python replay of the same record), so the figure is a reading of noise and no line remains.

### Results

| Figure (FREQ 10.1, word 0xA1999A, D = 0.1) | Independent (reset) | Paired | Limit |
|---|---|---|---|
| T_S, T_L | 500 ps, 550 ps | 500 ps, 550 ps | |
| Peak-to-peak time error, no dither | 46.2 ps | 46.2 ps | |
| Largest spur, no dither | -19.9 dBc at 198 MHz | -19.9 dBc at 198 MHz | |
| Largest spur with the dither (model.frac_spur_dbc) | -47.6 dBc at 198.0 MHz | -20.1 dBc at 198 MHz | -35 dBc (stretch) |
| Same, record of 32768 and 131072 cycles | -45.9, -45.8 dBc | | |
| Peak-to-peak time error with the dither | 1290 ps | 51.2 ps | |
| Mean of the dithered steps less FREQ, 65536 cycles | -2.8e-4 | -9.5e-6 | |
| Phase noise of the dithered sequence at 1 MHz | -72.3 dBc/Hz | -118.6 dBc/Hz | |

The figures come from the logic alone, so they are the same at every corner. They were made by `python3 model/interleaving.py --folder build/interleaving/independent` and `python3 model/interleaving.py --mode paired --folder build/interleaving/paired` at commit 8e4a2bd, and the other records by the first command with `--cycles 32768` or `--cycles 131072` at commit 740f498, whose synth logic is the same. The model bench at typical on commit 8e4a2bd (`python3 tools/hand_run.py typical build/model/typical -- python3 benches/model.py`, model) printed frac_spur_dbc = -47.55, the same figure, with jitter_ps = 2.566, and the same bench printed -47.55 at the fast and slow corners, with jitter_ps = 2.315 and 2.892.

The independent dither meets the fractional_spur stretch row, and the paired one misses it (doc/attempts/fractional_spur.md). The price of the independent mode is the random walk of the time error: the phase noise of the output at a fractional word rises to about -72 dBc/Hz at 1 MHz, against -118.6 dBc/Hz in the paired mode, although every period is still T_S or T_L. The datasheet must state this phase noise with the dither on. A tile that needs a bounded phase error can set dither_paired and keep the spur.
