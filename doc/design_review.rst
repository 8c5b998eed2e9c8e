STIL design review
==================

The table holds every finding of the design reviews, R1 to R12 on the plan, D1 to D7 on
the first working DAC, E1 to E7 on the whole specification built and F1 to F9 on the code
latch and the wake boost, each with the test or run that covers it now. Failing cases are
the review's own figures, from arithmetic on the plan (R), from runs on the schematic (D)
and from runs with the extracted ladder and the other blocks as schematics (E, F), and
severity is their effect on the threshold: high for an error of an LSB or more in use or a
check that passes a broken DAC, medium for a row or budget missed at some corner or an
error under an LSB, low for none.

.. list-table::
   :header-rows: 1
   :widths: 16 26 7 27 24

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1 func corrects endpoints across states
     - a code read against another state's endpoints gives tens of LSB of false error, or
       hides a fault where the states line up
     - high
     - each range and follower mode corrected by its own endpoints, the worst state
       reported, a missing state or endpoint giving 99
     - ``tests/test_func.py``, rows ``func`` and ``func_tt``
   * - R2 one nulling resistor for both modes
     - low-power phase margin 40-49 deg at ss_cold
     - medium
     - the nulling resistor switched with FAST, a TG shorting part of it in fast mode
     - rows ``pm_fast`` and ``pm_lp`` (bench ``pm``)
   * - R3 bias nets slewed from a rail at wake
     - 5 uA slews about 2 pF by 0.5 V, 200 ns at ss_cold
     - medium
     - series switches open the legs in power-down and VNL is held near its bias, so the
       gate nets release within 30 ns at ss_cold
     - row ``wake_fast`` (bench ``wake``), release times in ``docs/blocks/follower.md``
   * - R4 settling budget from single-pole arithmetic
     - a 0.2 V step settles in 119-154 ns against 100 ns planned, low power in 711-924 ns
       against 600 ns
     - medium
     - the budget taken from the loop crossover that ``pm`` prints at ss_cold
     - rows ``settle_fast`` and ``settle_lp`` (benches ``step_fast``, ``step_lp``)
   * - R5 top switches barely conduct at ss_cold
     - a 3.5 kohm switch moves the ranges to about 0.17-0.33 V and 0.07-0.33 V
     - high
     - two PMOS top switches with source and well at VREF and an NMOS bottom switch,
       sized at ss_cold to 1 % and 0.2 % of their strings
     - ``benches/block/refsw_r.sp``, range ends printed by bench ``lin``
   * - R6 benches pass a DAC that never moves
     - a flat trace gives t_wake 0 and a dead bias passes idd's max
     - high
     - each post script checks the trace before it prints a figure and fails without one
     - ``tests/test_wake.py``, ``tests/test_step.py``, ``tests/test_settle.py``,
       ``tests/test_idd.py``, ``tests/test_ipd.py``
   * - R7 bottom of the wide range worst hot
     - at 0.1 V and ff_hot the output NMOS leaves saturation, loop gain about 25 dB and INL
       tilted by 0.2-0.4 LSB near code 0
     - medium
     - a folded-cascode first stage and a wider output sink. The plan's 76 dB is not
       reached there, and INL holds its rows (``docs/blocks/follower.md``)
     - row ``inl_wide`` at ff_hot (bench ``lin``), ``pm``'s loop gain at 0.1 V
   * - R8 logic inputs at mid-rail in power-down
     - a standard-cell input at VDD/2 draws tens of uA at ff_hot, and an undriven EN has no
       level
     - medium
     - a pull-down on EN and a kept NAND2 with EN on its series NMOS as each input's first
       gate, checked after synthesis (``docs/design-notes.md``)
     - rows ``ipd`` and ``ipd_midrail`` (``tests/cases/ipd_midrail.sp``),
       ``tools/check_gating.py`` with ``tests/test_netlist2spice.py``
   * - R9 fine-string term under-stated
     - the term is 2 sigma_f, eleven times the plan's, and 4 sigma reaches 0.24 LSB against
       0.25
     - medium
     - 2 sigma_f in the plan and the model, Rc at least 80 um2 and Rf at least 8 um2
     - the ladder's header written by ``tools/gen_ladder.py``, row ``model_gap``
   * - R10 budget lines in wide-range LSB
     - the follower line is 0.16 narrow LSB and the stack 0.51 LSB
     - medium
     - every line stated in narrow LSB. The 76 dB loop gain is not reached (R7), and INL
       holds its rows
     - ``pm``'s loop gain at 0.1 and 0.45 V, rows ``inl_narrow`` and ``dnl_narrow``
   * - R11 CI time without a budget
     - lin alone 19-37 minutes on 8 cores
     - low
     - lin as one staircase a run, transients as short as their figures allow
     - ``docs/runtime.md`` from the CI log
   * - R12 noise budget under the ladder's thermal floor
     - 57 uV, 0.07 LSB rms from the ladder and TGs alone in fast mode's bandwidth
     - low
     - the project's own noise target and no row. The whole DAC misses it (D3)
     - bench ``noise`` (``benches/block/noise.toml``), ``noise_d3`` in ``signoff/pending``
   * - D1 CI at 87 of its 120 minutes
     - lin takes 39,000 of CI's 41,000 core-seconds
     - low
     - lin without the logic, with cut holds and one follower mode a run, covering every
       code, corner and sample as before
     - ``docs/runtime.md`` from the CI log
   * - D2 bias nets and X2 at the rails in power-down
     - OUT jumps to about 0.82 V at each enable edge and slews back for about 60 ns
     - medium
     - X1 and X2 held high with the cascodes off, VNL held by a trickle, the bench's IBIAS
       pin loaded with 0.5 pF
     - bench ``wake`` (``v_peak_mv``) with ``tests/test_wake.py``, row ``ipd``
   * - D3 output noise three times the target
     - 0.48 narrow LSB rms fast and 0.41 low power at tt, the threshold outside 0.5 LSB
       about 30 % of the time
     - high
     - reduced but not met. Both stages sit near their kT/C floors, and halving them again
       needs a larger output stage and Cc (``docs/blocks/noise.md``)
     - bench ``noise`` (``benches/block/noise.toml``), ``noise_d3`` in ``signoff/pending``
   * - D4 lin's numerical floor unproven
     - reltol 1e-3 allows 0.1-0.6 narrow LSB against INL of 0.13-0.17 LSB
     - medium
     - tight operating points at 21 codes against lin at ss_cold and ff_hot, lin kept at
       reltol 1e-3
     - ``make lin-spot``, ``tests/test_lin_spot.py``
   * - D5 unequal tie and strap resistance
     - a 0-2 ohm spread along the coarse row bows INL by about 0.15 LSB
     - medium
     - identical ties and straps, their resistance printed by the drawing script
     - ``make build``, bench ``ladder_ties`` (``benches/block/ladder_ties.toml``)
   * - D6 one-LSB step across a coarse boundary
     - OUT up to 4.4 LSB off for 53-84 ns at ss_cold
     - high
     - coarse selects that break before make, a balanced decoder and a folded fine code
     - rows ``boundary_glitch_fast``, ``boundary_glitch_lp``, ``boundary_settle_fast``,
       ``boundary_settle_lp``, ``tests/test_boundary.py``
   * - D7 netlist rule and two kit rules missing
     - LU.b and the spacing beside wide lines unmeasured, no rule on m=
     - low
     - the project's own measure of both rules on every drawn block
     - ``make kit-rules``, ``tests/test_kit_rules.py``
   * - E1 ``make`` stops on a fresh machine
     - a clean clone ends in ModuleNotFoundError for gdstk
     - low
     - ``requirements.txt`` installed by one step for ``make`` and CI alike
     - ``make pydeps``, a clean clone's ``make``
   * - E2 code steps with skewed bits
     - 1 ns of skew at 15 to 16 throws OUT 2.10 LSB the wrong way at tt
     - high
     - a code latch on the strobe STB
     - skewed steps in benches ``boundary`` and ``boundary_lp`` under rows
       ``boundary_glitch_fast`` and ``boundary_glitch_lp``, row ``logic_bench``
   * - E3 ``model_gap`` compares the transistors with themselves
     - the 0.0012 LSB gap is Kirchhoff's law checked twice
     - medium
     - the gap taken against the model's expected INL from its Monte Carlo on the block
       runs' sigmas
     - row ``model_gap``, ``tests/test_model_expect.py``
   * - E4 the datasheet hides the range ends
     - narrow code 0 lies -6.4 to +2.9 LSB and code 255 -8.6 to +2.0 LSB from nominal
     - medium
     - V(code 0) and V(code 255) printed per range, corner and mode
     - ``tests/test_datasheet.py``, section "Range ends" of ``docs/datasheet.md``
   * - E5 low-power wake misses 400 ns
     - narrow, code 255, tt takes 472.5 ns
     - medium
     - ``stil_boost`` runs fast mode for 24-64 ns after EN rises. Still over 400 ns at the
       crossing ss_hot
     - row ``wake_lp``, ``wake_lp_ss_hot`` in ``signoff/pending``
   * - E6 comments that the figures contradict
     - output stage about 48 and 17 uA against 40 uA and a quarter in the comments
     - low
     - comments and docs rewritten from the follower's operating point
     - bench ``fop`` (``benches/block/follower.toml``)
   * - E7 the ladder's area split is not the equation's
     - the fine string holds 1.6 times the coarse area, and the optimum gives the same
       sigma with about 40 % less
     - low
     - none yet. The strings are resized with the drawn precision core
     - none until the redraw, then row ``ladder_inl_narrow`` and bench ``lin``
   * - F1 low-power wake depends on the sleep
     - 432.0 ns at ss_cold after a 500 ns sleep against 331 ns from the DC start, and
       29-34 LSB of overshoot after a 20 ns sleep
     - medium
     - VBN held in power-down, VNL held at its fast value, every wake in fast mode until
       OUT has settled (the mode ramp), EN lifts the cascode gate
     - rows ``wake_fast`` and ``wake_lp``, judged at the DC start and after sleeps of 1,
       20 and 500 ns
   * - F2 changing FAST while awake
     - OUT moves 20-35 LSB and settles in up to 320 ns
     - high
     - the output stage and the cascode branches at one current in both modes, the tail
       and its sinks scaled through a 1 us ramp (stil_boost)
     - bench ``mode``, row ``mode_glitch`` at tt, ss_cold and ff_hot, figure
       ``mode_settle``
   * - F3 power-down clears the code
     - a 1 ns EN glitch parks OUT at code 0 until the next STB, and a strobe 150 ns after
       EN delays the low-power wake to 440.1 ns at ss_cold
     - high
     - the latches hold their code through power-down, their outputs gated by EN
     - row ``logic_bench``, rows ``wake_fast`` and ``wake_lp`` with the code strobed before
       the sleep and STB low through the wake
   * - F4 RNG not latched with the code
     - with STB low a range change moves OUT 18 LSB off both levels
     - high
     - RNG through a ninth latch; the range switches make before break and the coarse
       selects are blanked for 21-29 ns after a change to wide (RC delay ``stil_blank``).
       In fast mode the step into the wide range still misses 1 LSB at ss_cold, and the step
       back at ff_hot (signoff/pending)
     - range-change steps from wide 146 to narrow 128 and back in benches ``boundary`` and
       ``boundary_lp``, rows ``range_glitch_fast``, ``range_glitch_lp``,
       ``range_settle_fast`` and ``range_settle_lp``
   * - F5 no boundary figure at ss 1.26 V 85 C
     - ``numdgt=7`` repeats time in the data file and the post script refuses it
     - low
     - every deck prints 12 digits
     - ``make crossings``, boundary benches at ss 1.26 V 85 C
   * - F6 CI's cost leaves no room for the drawn decoder
     - ``make test`` 1626 s, about 11,300 core-seconds of simulation
     - low
     - the unskewed 15/16 pair and the repeated skew leads cut, the mode bench without the
       select logic, the blanking's delay out of the logic: 1,514 s and 11,100 processor
       seconds (15,848 before these cuts). Not met: 11 % over 10,000 (signoff/pending,
       ci_cost)
     - ``docs/runtime.md`` from the CI log
   * - F7 review table not where the specification puts it
     - 18 kB of prose rows without severity
     - low
     - this table, with the long records in ``docs/design-notes.md``
     - ``tests/test_design_review.py``
   * - F8 file banners and long documents
     - no file carries the ruled banner, and docs hold 246 kB, 74 kB of it design notes
     - low
     - one banner a file and the design notes trimmed. The latches' state at a power-up
       with EN high and wake in the wide range stay unchecked; the boost timer's length now
       matters little, since the mode ramp holds fast mode for 0.5-1.5 us after it
     - none, a matter of reading
   * - F9 documents overstate low power under mismatch
     - low-power wake 441-462 ns at tt, modes 1.21 LSB apart and wide low-power INL 0.219
       LSB at ff_hot, in mismatch samples
     - medium
     - rows and datasheet name what runs without mismatch
     - descriptions in ``signoff/stil.toml``
