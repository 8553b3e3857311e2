# Loop model

The loop is modelled twice. `linear_loop.py` is the phase-domain loop in Python, and `behavioural.py` writes and runs a behavioural ngspice deck of the whole PLL with the oscillator in Verilog-A. `gazfa_model.py` is the entry point that the benches call.

## Linear loop

The filter is series R with C1, and C2 across both, placed for a crossover fc with its zero at fc/x and its pole at fc*x:

    Ctot = C1 + C2 = Icp * Kvco * x / (N * (2 * pi * fc)^2),   C1/C2 = x^2 - 1,   R = x / (2 * pi * fc * C1)

Kvco is in Hz/V, so the open loop is G(s) = Icp * Kvco * Z(s) / (N * s), times the regulator's single pole and exp(-s * Td) for the PFD's sampling delay (Td = half a reference period, 2 ns). Bandwidth is the open-loop unity-gain frequency, and the margin is read there. The closed-loop phase-step response uses a second-order Pade section for the delay.

    python3 model/linear_loop.py --icp 40e-6 --kvco 3e9

prints the filter, margin and bandwidth for any Icp and Kvco (`--fc`, `--x`, `--pole` and `--delay` change the rest).

## Behavioural loop

| Block | Model |
|---|---|
| Reference | 250 MHz pulse, 10 ps edges |
| PFD | Two XSPICE flip-flops reset through an AND gate, reset pulse `reset_delay` |
| Pump | B-source, UP and DN currents Icp (1 +- mismatch/2), driven by the PFD through 10 ps DAC edges |
| Filter | R, C1 and C2, both capacitors started at `vctrl0` |
| Regulator | Unity gain and one pole at `regulator_pole` |
| Oscillator | `gazfa_vco.va` through OpenVAF, ports as the ring (VREG VSS B0..B3 P0..P7) |
| Divider | ADC bridge on P0 and an XSPICE divide-by-N, delay `divider_delay` in all |

The oscillator is a continuous-time phase integrator. An internal node integrates the frequency offset from f_hold, and the outputs are tanh-shaped sines of the total phase, eight phases 1/8 cycle apart. The band bits scale the frequency by (1 + band_step) per code, code 0 fastest. It uses no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them and then gives wrong results. Every XSPICE delay is set in the deck, 1 ps where the model has no delay of its own.

The run starts with `uic` from the capacitor voltages and a first FB edge placed `phase_error0` after its REF edge. It returns one phase error for each REF rising edge (FB rising edge minus REF rising edge, positive when FB is late), the FB count of each reference cycle, and VCTRL every nanosecond. The deck, its log, `edges.txt` and `phase_errors.csv` stay in the run folder.

Note that the ADC bridge reports an edge at the first time step past the threshold, so every FB edge is late by up to one step. The largest step is 1 ps, which keeps this under 1 ps and costs about 15 s of CPU per microsecond of loop time.

## Parameters

`LoopParameters` holds every value that a fit can set. The defaults are the first cut at typical.

| Parameter | Default | Unit | Fitted from |
|---|---|---|---|
| kvco | 3e9 | Hz/V | ring bench, band in use (`fit_tuning_curve`) |
| kvco2 | 0 | Hz/V^2 | ring bench, band in use (`fit_tuning_curve`) |
| f_hold | 2.5e9 | Hz | ring bench, frequency at VHOLD in the band in use |
| band | 8 | code | band search |
| icp | 40e-6 | A | pump bench |
| mismatch | 0 | (Iup - Idn)/Icp | pump bench |
| regulator_pole | 50e6 | Hz | regulator step response (`regulator_pole`) |
| divider_delay | 20e-12 | s | buffer and divider benches, P0 edge to FB edge |
| reset_delay | 40e-12 | s | PFD bench, width of the reset pulse |
| r, c1, c2 | 2.70e3, 66.8e-12, 2.14e-12 | ohm, F | the filter in use, scaled by the corner |
| vctrl0 | 0.425 | V | start of the run (VHOLD, or the lock point found by the loop bench) |
| phase_error0 | 100e-12 | s | start of the run, FB late positive |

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

## Results at typical (model, first-cut values)

First-cut filter (R 2.70 kohm, C1 66.8 pF, C2 2.14 pF), Icp 40 uA, Kvco 3 GHz/V, regulator pole 50 MHz, PFD delay 2 ns. Lock means every phase error under 5 ps over the last 20 reference cycles with one FB edge in each, and the lock time is the REF edge after which no error reaches 5 ps again.

| Figure | Value |
|---|---|
| Phase margin (linear) | 60.7 deg |
| Bandwidth (linear) | 4.98 MHz |
| Lock from a 100 ps phase step at VHOLD | 282 ns |
| Overshoot of that step | -13 ps at 128 ns |
| Largest difference from the linear loop's response | 4.1% of the step |
| Lock from f_hold 3% low at VHOLD | 830 ns (VCTRL settles at 0.450 V) |
| Lock from f_hold 3% high and a -100 ps step | 810 ns and 294 ns |

These come from `python3 model/gazfa_model.py` (and `--offset=0.03 --step=-100e-12` for the last row). The tests are `tests/test_loop_math.py` and `tests/test_model.py`, and `make -C model test` runs both.

Note that the slow zero (0.88 MHz) sets the tail of a frequency pull-in. From a 3% error the phase error peaks near 820 ps and needs about 0.83 us to stay under 5 ps, which is slightly more than the 0.8 us settle slot of the cold-start budget.
