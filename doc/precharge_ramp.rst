Precharge ramp on transistors
=============================

At power-up the filter is precharged from 0 V toward VHOLD with the pump off and the hold switches
closed, and the ring starts somewhere on the way, in band 8, the first probe of the band search.
The model's cold start covers the same stretch with its own tuning curve, which is measured for
the band in use from the window's top down to the VREG at which the ring stops. We run the IP on
transistors through the same ramp and set it beside the model's cold start, for two questions:

- whether the model's ring runs faster than the transistors' below the control window (review G7,
  the test of F7), and
- whether the synthesizer leaves reset cleanly when RSTB rises with the ring still stopped, so that
  its first edges come from the ring's first cycles through the buffers (the cold-start case of
  review G2).

The bench is ``benches/precharge.py``, run by ``make precharge CORNER=...`` outside CI.

Deck
----

The transistor deck instantiates the analog top ``gazfa`` of spice/gazfa.sp with
spice/synthesizer.sp, so every block is connected as in the IP: bias, PFD, pump, filter,
regulator, ring, the eight buffers with their isolating inverters, the divider on phase 0 and the
synthesizer cells on the buffer outputs. CLK_OUT, QUARTER and FB each drive a 2-fin inverter.
The leaf cells, the corner's models and parameters ({cwire}, rscale, cscale) come through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST from tools/hand_run.py.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Drive
   * - EN
     - rises at 1 ns, 20 ps edge, through 1 kohm
   * - RSTB
     - rises at 19 ns, the fifth falling REF edge, where the model's cold start releases it
   * - HOLD, SAFE
     - high through 1 kohm
   * - PUMP_EN
     - low through 1 kohm
   * - B3..B0
     - 1000 (band 8, the band from reset and the search's first probe)
   * - I3..I0, C3..C0
     - 1111 and 1111, the synth logic's reset word
   * - REF
     - 250 MHz, 15 ps edges, through 200 ohm, as in the loop bench

VCTRL and the C1 node start at 0 V by ``.ic`` and the PFD starts idle. With EN low at the
operating point VREG is near 0 V and the ring is balanced and stopped. The run uses trap
integration at a largest step of 4 ps (3 ps at the fast corner) on the default solver, again on KLU
where that finds no operating point, and stops by ``stop when`` once VCTRL is within 2 mV of the
VHOLD node, but not before 60 ns.

The model side calls the model bench's own block measurements (``fit`` of benches/model.py) at the
same corner, or reads a corner model saved by an earlier run (``--model``), and runs the model's
cold start deck of model/cosim.py with the control logic co-simulated, cut at 0.5 us, past the
sequencer's entry into the search. The only change to that deck is P0's digital edge among the
recorded events. The fit takes about 17 minutes of one core, and the model run under a minute.
``--workers 1`` runs the transistor deck and the fit one after the other, and the default runs
them side by side.

Measurements
------------

- A ring period runs from a rising zero crossing of P0 - P4 to the next. A crossing counts only
  where P0 - P4 comes up from below -20 mV and goes on above +20 mV, so the balanced ring's rounding
  noise gives no edge (doc/failures/precharge-balanced-ring-edges.md).
- A period swings fully when P0 and P4 each come within 5% of VREG of both VREG and ground inside
  it, VREG being its mean over the period. Only these periods are compared, and the bench fails
  when there is none or when the last period of the run is not one.
- The model's periods come from its P0 edges, with VREG and VCTRL averaged over each period.
- ``model_excess_pct`` is the largest 100 x (f_model / f_transistor - 1) over the transistors'
  full-swing periods, with the model's frequency interpolated at the same VREG from its own
  periods. Periods outside the VREG range of the model's periods are not compared. The same figure
  at the same VCTRL (``model_excess_vctrl_pct``) is printed as well. It also holds the regulator's
  start-up, in which VREG lags or leads VCTRL by several millivolts, so it carries no limit.
- The model's curve is indexed by the VCTRL of the fit's decks, in which the regulator holds VREG
  slightly above VCTRL, while the model's VREG node follows VCTRL with no offset. The bench reads
  that offset (``regulator_offset_<VCTRL>mv_mv``) from the fit's own decks, as VREG averaged over
  each stair window of the stair deck less its VCTRL, and as the lock deck's VREG less its VCTRL.
  ``model_excess_placed_pct`` is ``model_excess_pct`` with each model period moved to its VREG plus
  that offset, interpolated between the points and held at the end values. It shows how much of the
  excess is the missing offset, and carries no limit. The fit's folder is the ``fit`` folder beside
  the corner model, or the one given by ``--fit``, and the bench fails without it.
- ``safe_clk_out_min_ps`` and ``safe_quarter_min_ps`` are the shortest rising-edge periods of
  CLK_OUT and QUARTER from RSTB to the end of the run, all with SAFE high. The model's are taken
  from RSTB to the entry into the search, over which SAFE is high and the band is 8.
- ``reset_release_faults`` is the release count of the synthesizer cells bench
  (``release_count`` of benches/synth_cells.py) over every edge from RSTB to the end of the run:
  a CLK_OUT edge with no mux rising edge after RSTB at most 100 ps before it, a second edge on one
  mux edge, a fall before any rise, and every high or low time under 245 ps.

.. list-table:: Limits
   :header-rows: 1

   * - Figure
     - Limit
   * - model_excess_pct
     - at most 5% (plan, review G7)
   * - safe_clk_out_min_ps, model_safe_clk_out_min_ps
     - at least 490 ps
   * - safe_quarter_min_ps, model_safe_quarter_min_ps
     - at least 2 ns
   * - reset_release_faults
     - 0

``--stairs`` also runs the model bench's stair deck for band 8 below the window (0.31, 0.27 and
0.24 V of VCTRL) and prints it beside the model's frequency there.

Runs
----

Every run is one ngspice thread on a shared 8-core machine. The typical and slow runs are of the present circuits,
those of commit 496f3f1: the regulator with a 7 pF compensation capacitor and a 200 uA sink, and the
synthesizer cells with the reset release through two flops and the second SAFE flop. Their model
is fitted by benches/model.py of bc04270, with the regulator pole taken from the ring's incremental
load. The fast run is of the same circuits, its model fitted by benches/model.py with three workers
(commit 7208245 and later). Its first run ended when the fit no longer held the lock point, so the
bench's analysis was run again on the same transistor waves once the lock point was added. The slow-cold run is older. Every circuit file of those is that of
edd1ed5, except spice/regulator.sp of branch ``regulator`` at b1dead3 (14 pF and a 100 uA sink),
and spice/toggle.sp and spice/pointer.sp of branch ``synthcells`` at d6bf12c, with its
benches/synth_cells.py for ``release_count``. Their model is fitted by benches/model.py of edd1ed5.

.. list-table::
   :header-rows: 1
   :widths: 12 44 22 22

   * - Run
     - Command (build/precharge/RUN)
     - Corner
     - Commits
   * - typical
     - ``make precharge CORNER=typical PRECHARGE_OPTIONS="--workers 1"``
     - tt, 0.70 V, 25 C
     - bench dbffc5f, circuits 496f3f1
   * - slow
     - ``make precharge CORNER=slow PRECHARGE_OPTIONS="--workers 1"``, then ``python3
       tools/hand_run.py slow build/precharge/slow -- python3 benches/precharge.py --analyse
       --model build/precharge/slow/model/corner_model.json``
     - ss, 0.665 V, 110 C, passives +15% / +10%
     - bench 3c8e9e0, analysed at fa32f92, circuits 496f3f1
   * - slow_cold
     - ``make precharge CORNER=slow RUN_NAME=slow_cold HAND_OPTIONS="--temp -20"
       PRECHARGE_OPTIONS=--transistors-only``, then ``python3 tools/hand_run.py slow
       build/precharge/slow_cold --temp -20 -- python3 benches/precharge.py --analyse
       --transistors-only`` (figures.txt in the run folder)
     - ss, 0.665 V, -20 C, passives +15% / +10% (the slow-cold crossing)
     - deck of e61a992, analysed at 5c6b904, regulator b1dead3, synthesizer cells d6bf12c
   * - fast
     - ``make precharge CORNER=fast PRECHARGE_OPTIONS="--workers 1"``, then the same with
       ``--workers 1 --analyse``
     - ff, 0.735 V, -20 C, passives -15% / -10%
     - ramp at fbe24c6, analysed at 3a495a6, circuits 496f3f1

At slow the default solver found no operating point and the bench's retry on KLU ran the whole ramp
at the 4 ps step (doc/failures/precharge-slow-operating-point.md). The second command reads that
run's transistor waves and corner model again and runs the model's cold start once more, for the
offset figures. Its other figures are those of the first command. The slow-cold run is a transistor
run only, for the release count.

The stair deck of band 8 at slow was run on the older circuits only, as ``python3 tools/hand_run.py
slow build/precharge/slow_stairs -- python3 benches/precharge.py --analyse --stairs --model
build/precharge/slow/model/corner_model.json`` at commit 9137b64, on a copy of that slow run's
transistor waves and with its corner model.

Results
-------

Transistor figures are from the schematic and model figures from the model fitted at the corner.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - typical
     - slow
     - slow_cold
     - fast
   * - Length of the transistor run, and its CPU time
     - 90.8 ns, 1222 s
     - 141.0 ns, 1651 s
     - 155.6 ns, 2099 s
     - 60.0 ns, 1085 s
   * - VHOLD at the end, and VCTRL under it
     - 0.4235 V, 2.0 mV
     - 0.4019 V, 2.0 mV
     - 0.4030 V, 2.0 mV
     - 0.4448 V, 1.7 mV
   * - VREG when RSTB rises
     - 0.1 mV
     - 2.3 mV
     - 0.03 mV
     - 0.0 mV
   * - VREG of the transistors' first ring period, and of the model's
     - 0.316 V, 0.281 V
     - 0.251 V, 0.247 V
     - 0.339 V, not run
     - 0.355 V, 0.318 V
   * - Ring periods, of them full swing
     - 97, 97
     - 123, 123
     - 112, 112
     - 87, 87
   * - ``model_excess_pct`` (limit 5%), and the VREG where it occurs
     - 0.76%, 0.316 V
     - 4.65%, 0.251 V
     - not run
     - -0.11%, 0.432 V
   * - ``model_excess_placed_pct`` (no limit), and the regulator offsets of the fit
     - 0.18%, 0.2 to 0.6 mV
     - 3.29%, 0.8 to 1.3 mV
     - not run
     - -0.17%, 0.08 to 0.46 mV
   * - ``model_excess_vctrl_pct`` (no limit), and the VCTRL where it occurs
     - 5.13%, 0.320 V
     - 4.14%, 0.261 V
     - not run
     - -0.90%, 0.443 V
   * - ``safe_clk_out_min_ps``, and the model's (limit 490 ps)
     - 853.3 ps, 831.8 ps
     - 1137 ps, 1105 ps
     - 1390 ps, not run
     - 597 ps, 583.2 ps
   * - ``safe_quarter_min_ps``, and the model's (limit 2 ns)
     - 3.431 ns, 3.328 ns
     - 4.569 ns, 4.420 ns
     - 5.585 ns, not run
     - 2.397 ns, 2.334 ns
   * - ``reset_release_faults`` (limit 0)
     - 0
     - 0
     - 0
     - 0
   * - Shortest CLK_OUT high and low times after RSTB
     - 435.0 ps, 418.1 ps
     - 579.5 ps, 556.8 ps
     - 704.8 ps, 685.5 ps
     - 304.3 ps, 292.6 ps
   * - Mux rising edges before the first CLK_OUT edge, and mux edges missed after it
     - 2, 0
     - 2, 0
     - 2, 0
     - 2, 0

What the runs show:

- The regulator holds VREG near 0 V while VCTRL rises to about 0.27 V at typical (0.21 V at slow,
  0.32 V at slow-cold and fast), where its input pair starts to conduct. VREG then steps up within
  a few nanoseconds and overshoots VCTRL by up to 19 mV at typical, 10 mV at slow, 15 mV at
  slow-cold and 9 mV at fast. The ring starts on the step, so its first period already swings
  fully at every corner run, and its load pulls VREG under VCTRL over the first period, by 3.9 mV
  at typical and 0.1 mV at slow with the present regulator, and by 17 mV at slow-cold and 19 mV at
  fast with the older one (the overshoot and pull of the present fast run were not read out), less
  on every later period. The model's VREG follows VCTRL from 0 V, and
  its ring starts earlier, at 0.281 V of VREG at typical and 0.247 V at slow.
- At the same VREG the model lies 0.76% above the transistors at typical, 4.65% above at slow, and
  0.11% under them at fast, where every period compared lies under. At typical and slow the excess is largest at the
  transistors' first full-swing period. At slow it falls under 4% from the fourth period, under 3%
  from 0.31 V and to 0.6% at VHOLD. The older circuits gave 0.98% at typical and 6.17% at slow,
  from a first period at 0.264 V (attempt 1 of doc/attempts/precharge_ramp.md).
- Two parts of the slow excess are known (doc/failures/precharge-model-band-ratio.md). Band 8's
  ratio to the band in use is held flat below the window in the model, and the model's curve
  carries the regulator's offset. With ``--stairs`` the model bench's stair deck gave band 8 at
  slow, on the older circuits, as 0.893, 0.574 and 0.376 GHz at 0.31, 0.27 and 0.24 V of VCTRL,
  where the model reads 0.906, 0.587 and 0.386 GHz. The present regulator's offset in the fit's
  decks is 0.8 to 1.3 mV, against 2.3 to 2.7 mV for the older one, and with the model's periods
  placed at the VREG of its curve the excess is 3.29% at slow and 0.18% at typical.
- At the same VCTRL the model leads by 5.13% at typical over the first periods, while VREG is under
  VCTRL, and lies 0.90% under at fast with the present regulator (22% over with the older one). That is the regulator's start-up, which the model's regulator (unity gain
  and one pole) does not hold, and not the ring's curve. At slow, where the present regulator
  tracks VCTRL, the same figure is 4.14%. The older regulator gave 15% at typical.
- From 20 to 60 ns VCTRL rises at 6.2 mV/ns at typical and 4.8 mV/ns at slow. The older runs, read
  over their own windows, gave 6.1 at slow-cold and 13.6 at fast. That is 1.7 to 5 times faster
  than the 2.8 mV/ns of a 1 mA pull-up, because the VHOLD buffer sources 2.4 to 5 mA far from VHOLD.
- Every CLK_OUT and QUARTER period with SAFE high is far above its limit in every run. The model's
  shortest periods are 2% to 3% under the transistors', because the transistor run ends with VCTRL
  2 mV under a VHOLD node that is itself 1 to 2 mV short of its final value, while the model's
  window covers its whole precharge.
- RSTB rises with the mux output low, since the balanced ring leaves every buffer output low. The
  toggle's release flops then wait for two mux edges, and CLK_OUT starts on a mux rising edge with
  no fault, no short high or low time and no mux edge missed, at every corner run.

Not run
-------

- Fast on the present circuits. Its figures are of the regulator with 14 pF and a 100 uA sink,
  with the model fitted by benches/model.py of edd1ed5.
- The model's cold start at the slow-cold crossing. The model is fitted and run at the sign-off
  corners only, so the crossing gives the transistor side and its release count.
- Fixed-seed mismatch, doubled wire loads and the other crossings.
- A model that carries band 8 below the window, and a model regulator that carries its offset. The
  slow corner's figure with band 8's ratio put in by hand is attempt 2 of
  doc/attempts/precharge_ramp.md, on a scratch corner model of the older circuits.
