* sampler_race bench: the direct DFE race and the sampler's decision time against its input overdrive
* Needs cells sampler, clkbuf and srlatch (their xschem netlists), after the kit models, .temp and the corner's
* vdd/vddq parameters, as a signoff run or the model's fit (model/fit.py through the lane's Runner) prepends them.
* The row is held at the slow corner; the fit runs the deck's fit form (.param racefit = 1, below) at each corner
* for the model's race table.
* The samplers' array as in the receiver (the level above the leaf cells): four samplers on dq and on the
* vref_ladder's output, sampler k clocked by phase k (clk) and phase k+2 (clkb), its outp/outn setting srlatch k
* and feeding sampler k+1's DFE inputs (sampler 3 feeds sampler 0). Sampler 0 decides, sampler 1 takes the tap.
* All four have the DFE code .param dfecode = 3: the DFE budget's code at the slow corner for these taps (h1 about
* 49..57 mV; code 3's tap 53.2 mV at ss in benches/sampler_dfe.sp) and the same trim; cal is low.
* The tap at the next sampler: sampler 1's DFE is seven pfet units a side from its tail into its integrating
* nodes, binary-weighted by their gates, each gate an OAI21 of its code bit and the feedback (cells/sampler.sch):
* ga_k = not(dfe_k and (dfep or cal)) on the dip side, gb_k on the din_ side. A 1 of sampler 0 (its outp, sampler
* 1's dfep) pulls ga_k low for every bit k set in the code, a 0 (outn, dfen) gb_k: with code 3, ga1 and ga0 (three
* units) for a 1, gb1 and gb0 for a 0. The tap's gates are those enabled gates; each falls from vdd to about 0.
* Clocks, reference, output routes and latches: fixture/sampler_array.sp (its comment block has what each holds
* and why), as in benches/sampler_dfe.sp and benches/model_taps.sp: sa_clocks (the four phases through kit
* inverters, 5 fF of wire and the real clkbuf, with the receiver's other clock loads), sa_vref at .param vcode (the
* vref_ladder's output as its Thevenin network; vcode is the ladder code nearest the lane's input common mode,
* 175 mV at tt: code 28, 177.4 mV, of the ladder's 31.3..360 mV; at the samplers' clock edges vref moves by the
* kickback on the ladder's own MIM decap, a time constant of 37 ns behind the resistance at code 28, so the network
* keeps the ladder's kickback; against the real ladder see Figures) and sa_latches (5 fF of output route on each
* outp and outn, srlatch k, a kit inverter on each q). Sampler 0's supply is its own source (vsa, for its current).
* Data: dq from a 24 ohm Thevenin source (40 ohm driver || 60 ohm ODT) with 400 fF of pad capacitance and Cw_dq
* (25 fF); one level a 500 ps interval from 0.35 ns, sampler k's level reached at its source clock edge (50 ps
* edges) and held 450 ps, so that its clock pin's 50 % crossing (190..240 ps later) sits near the middle of its
* interval.
* One decision a run: sampler 0 decides at its second clock edge (2.4 ns) on the trial level y (interval 4), after
* its first evaluation (0.4 ns, interval 0; no threshold is read there, the first after the operating point). A 1
* after a 1: intervals 0..3 low, low, low, high (sampler 3's forced 1 is sampler 0's previous bit), then y, then
* high (sampler 1's bit) to the end; a 0 after a 0: the mirror (high, high, high, low, y, low). So sampler 0's own
* previous decision (its srlatch's state) is the other value in both, and each decision's history is its own: with
* the 1 and the 0 in one transient (the earlier form of this bench), the 1's threshold depended on the outcome of
* the 0 decided 2 ns before it (what that decision leaves in the array), so that a bisection of both at once, the
* 0's trial going either way, put the 1's threshold 0.4 mV high (tt, s = +15, 10 ps step: 58.55 against 58.15 mV)
* and its "0.1 mV" run at about 0.5 mV; in runs where the 0 before it was always decided 0, the 1's threshold did not
* move with that 0's overdrive (0.1 against 50 mV at ss: the same to 7.8 uV).
* Threshold in force, for each trim end and sign (s = +15 first, the 1 then the 0; then s = -15): a bisection on y
* on the timing runs' own step control (2 ps print step, 10 ps largest step), each run to 3.35 ns (the same time
* points as the timing runs' up to there: the same tran settings, and y enters only at 2.35 ns), the decision read
* on sampler 0's outp at 3.3 ns (0.7 ns after its clk pin's crossing, before its reset): 9 steps over vref +- 150 mV
* (0.59 mV), or, when the bracket stays at an end, 10 steps over +- 300 mV (the drawn cell's thresholds may lie
* beyond 150 mV); at the table's trim end 6 more steps (9.2 uV). The threshold is the mid-point of the last bracket;
* one that stays at an end of the +- 300 mV window prints no figure. The step control moves a threshold by up to
* 2.8 mV (20 against 10 ps largest step, the 0 after a 0 at ff), far more than the table's smallest overdrive: each
* threshold is found at the step of the runs that use it. A bisection run keeps only sampler 0's outp (save v(o0p);
* the timing runs keep every vector): ngspice's solution is the same (the fit's form at tt gave every figure to the
* last digit with and without it), at about a tenth less CPU time a run.
* Predicted windows (fewer transients, the same brackets): each search has a prediction pc +- pu, and a bisection
* step whose trial lies outside it takes the predicted outcome (a 1 above, a 0 below) without a run. The steps are
* those of the plain bisection over +- 150 mV, so when the threshold lies in the window the last bracket is the
* plain bisection's own (the bracket of that width that holds the threshold). A bracket end taken without a run is
* checked by one run at it (a 0 at the low end, a 1 at the high end); a failed check repeats the search without the
* prediction, and so does the widening to +- 300 mV. The predictions: the 1 at s = +15, thr1guess (56 mV) +- 8 mV;
* the 0 at s = +15, that 1's threshold less tapguess (58 mV, the DFE tap at code 3) +- 16 mV; the 1 at s = -15, the
* 1 at s = +15 less trimguess (54 mV, the trim's span from s = +15 to -15) +- 16 mV; the 0 at s = -15, the 1 at
* s = -15 less the tap found at s = +15, +- 8 mV. On record (mV; the 1 at s = +15, the tap there, the span, the
* tap's change between the ends): schematic tt / ss / ff 58.1, 61.7, 51.9, 2.5 / 58.0, 55.6, 58.9, 3.5 / 60.6,
* 67.0, 50.9, 1.9 (313683e); extracted ss 54.4, 56.4, 52.0, 3.1 (layout 6e2deee, docs/notes/layout.md); extracted
* tt / ss 55.96, 62.70, 47.46, 2.34 / 54.20, 56.25, 51.56, 2.34 (e9d8b7e, the 0.59 mV brackets, see Figures). A cell
* far from these costs only the repeated search (and a check run or two).
* Fit form (.param racefit = 1, set by model/fit.py through the Runner's deck parameters): only s = +15, the table's
* trim end at every corner on record (schematic and extracted): its two thresholds, its two 20 mV runs (the row's
* runs 2 and 3), its 9.2 uV refinement and the table at s = +15; s = -15 is not run, and the row's figures that
* need it (decide_settle_ps, kickback_mv, kickback_peak_mv) are not printed; tap_fall_ps is then the larger of the
* two 20 mV runs at s = +15, and clk_rise_ps is read on its first 20 mV run (s = +15). Every other figure it
* prints is the row's form's when the row's table end is s = +15 (the same runs on the same thresholds; see
* Figures).
* The fit form's two signs (.param racesign, with racefit = 1): the 1 after a 1 and the 0 after a 0 share no run (each
* its own threshold search, its 20 mV run, its refinement and its table runs), so the fit runs them as two runs side
* by side: racesign = 1 the 1 alone, racesign = 0 the 0 alone; racesign = 2 (the default) both in one run, as
* before. Every run starts from its own operating point, and the searches' steps are those of the plain bisection
* (the predictions only skip runs, above), so each sign's runs and figures are the same in each form. Alone, the 0's
* search has no threshold of the 1 to predict from: its prediction is then thr1guess less tapguess, +- 24 mV (the
* 1's own +- 8 mV and the 0's +- 16 mV). A run of one sign prints that sign's figures with the sign in the name
* (race_sign; dt1_od{0p1,1,5,20,50}_ps or dt0_..., tap_fall1_ps or tap_fall0_ps, thr1_trim_p15_mv or thr0_...,
* decide1/decide0, settle1/settle0, reset1/reset0, kickback1/kickback0, kickback_peak1/kickback_peak0 _trim_p15,
* regen_tau1_ps or regen_tau0_ps, supply1_ua or supply0_ua; clk_rise_ps in the 1's run alone, on its first timing run
* as before) and table_trim; model/fit.py (merge_race_signs) takes the larger of the two signs' times and falls
* as the combined run does, and holds the two signs' regeneration from 1 to 0.1 mV within 20 % of each other. The
* row's form (racefit = 0) runs both signs only: racesign other than 2 there, or other than 0, 1 or 2, prints no
* figure. At ss at vcode 25 (the two runs through lane/runner.py on the header and cells of a model bench run at
* 1f5820c, extracted sampler, 2026-12-21), against that bench's own run of the combined fit form: thr1 / thr0
* 53.0136 / -0.343323 mV, dt_od0p1 .. 50 525.818 / 447.815 / 393.956 / 353.455 / 333.779 ps (the 1's; the 0's
* 521.888 / 444.022 / 389.77 / 347.489 / 323.231), tap_fall 80.577 ps (the 1's; the 0's 78.167), settle, decide,
* reset, kickback and clk_rise the same to the last digit, supply_ua 136.32 the mean of the two runs' 132.248 and
* 140.391; 11 and 13 bisection transients (24 in the combined run); 196 and 216 CPU s (user + system, the two at
* once, the machine at a load of 11 to 15) against 361 for the combined run (a load of 10 to 13). The rows' form
* (racefit = 0) and signoff/sampler.toml's row are not changed: with racesign 2 they run as before (signoff sim
* signoff/igmara.toml sampler_race --corner ss at 1f5820c and at 3acc2a7, 2026-12-21: the two logs the same, all
* 16,107 lines, decide_settle_ps 419.863; 508 and 487 user CPU s). In the model bench at ss, ff and tt (1f5820c against
* af515bd, 2026-12-21) the two runs printed every figure of the combined run to the last digit (the 1's table the
* later at every overdrive at each corner), supply_ua the mean of the two runs'.
* Timing runs (2 ps print step, 10 ps largest step): the row, 20 mV beyond the threshold (a 1 at threshold + 20 mV,
* a 0 at threshold - 20 mV; 20 mV to within 0.3 mV), at trim s = -15 and s = +15 (the ends of its range, the trim
* capacitance largest on one side), to 4.5 ns; then, at the trim end whose settle is the larger (the first on a
* tie; the fit's form: s = +15), the table: 0.1, 1, 5 and 50 mV beyond the threshold, each sign, to 3.55 ns (its
* 20 mV entry is the row's run at that end). At a 5 ps largest step (an earlier form, ss) the times moved by at
* most 0.6 ps against 10 ps. At a 20 ps step (the same deck with its thresholds found at 20 ps too) the row moved
* by up to 1.6 ps and the table by up to 4.7 ps (tt, ss), but at ff, where the latch regenerates with a time
* constant of 11.5 ps, the 0's 0.1 mV decision came only 5.6 ps after its 1 mV one (the 1's 23 ps): the step did
* not resolve it (the check below).
* Checks (any failing one prints no figure and the bench fails): sampler 0 decided its bit (its outp for a 1, outn
* for a 0, above vdd/2 0.9 ns after its clk pin's 50 % crossing); sampler 3 held the forced previous bit at that
* crossing; the other side's gate of each enabled bit and both gates of a bit that is not set stayed above vdd/2;
* every crossing was found (each measure preset: a failed ngspice meas keeps its old value); in each sign the
* table's time falls as the overdrive grows; the 1's and the 0's time from 1 mV to 0.1 mV agree within 20 % (the
* latch is the same for both: a 0.1 mV decision that the step control did not resolve shows there).
* Figures (times from the 50 % rising crossing of sampler 0's clk pin):
*   decide_settle_ps: the time when the tap at sampler 1 is within 5 % of its final value: the first entry of each
*     enabled gate within 5 % of its swing (vdd to its level 0.9 ns after the crossing, near the end of the
*     clk-high half), the latest enabled gate; the larger of the two signs at the worse trim end (the row).
*   dt_od0p1_ps, dt_od1_ps, dt_od5_ps, dt_od20_ps, dt_od50_ps: the decision time at 0.1, 1, 5, 20, 50 mV of
*     overdrive from the threshold in force, to the latest enabled gate's 50 % crossing (vdd/2), the larger of the
*     two signs, at the table's trim end (table_trim, -15 or 15): what the model charges the race with
*     (model/fit.py parse_race). regen_tau1_ps, regen_tau0_ps: (t(0.1 mV) - t(1 mV)) / ln 10 for the 1 and for the
*     0, the latch's regeneration time constant.
*   tap_fall_ps: the largest 90-10 % fall of an enabled gate in the row's runs (the fit's form: its two at
*     s = +15; the model's tap_rise_s).
*   kickback_mv: vref at sampler 1's decision (its deciding output, outp after the 1, outn after the 0, at 50 %)
*     less vref at the start of its clock edge (its clk pin at 10 %, its first edge after sampler 0's), in the row's
*     runs, the larger magnitude with its sign; kickback_peak_mv: the largest deviation of vref from that start
*     value between the two instants.
*   Also, per trim end (m15, p15): settle, decide1/decide0 (50 % crossing, the 1 and the 0), tap_fall, reset (clk
*   falling 50 % to the last of the decided side's enabled gates back at 50 % at sampler 0's reset), kickback,
*   kickback_peak, thr1/thr0 (the thresholds in force, mV from vref); clk_rise_ps (10-90 % of sampler 0's clk pin);
*   supply_ua (sampler 0's mean supply current over one clock period, 2.45 .. 4.45 ns, the mean of the two signs at
*   s = +15).
* Figures (schematic, the form of this deck before the network and the predicted windows, signoff sim of this bench
*   at each corner, cells/sampler.sch at 313683e; tt / ss / ff):
*   decide_settle_ps 269.2 / 338.6 / 217.3 (the worse trim end s = +15 at each; s = -15: 265.9 / 335.1 / 215.9);
*   dt_od0p1 / 1 / 5 / 20 / 50: tt 341.3 / 295.7 / 264.3 / 240.6 / 229.2, ss 442.8 / 376.7 / 331.6 / 297.9 / 282.6,
*   ff 257.9 / 231.6 / 211.2 / 194.7 / 186.3 ps (table_trim 15; the 1 is the later sign, by 2.7 .. 10.3 ps);
*   regen_tau1 / tau0 19.8 / 19.9, 28.7 / 29.1, 11.4 / 11.4 ps; tap_fall_ps 36.5 / 49.6 / 31.1; kickback_mv -0.62 /
*   -0.34 / -0.80 (peak 0.67 / 0.59 / 0.89 mV); reset 504 / 692 / 397 ps (s = -15); thresholds after a 1 / after
*   a 0 at s = -15: +6.2 / -53.0, -0.9 / -53.0, +9.7 / -55.4 mV, at s = +15: +58.1 / -3.6, +58.0 / +2.4, +60.6 /
*   -6.4 mV; clk_rise 49.9 / 60.9 / 44.4 ps; supply_ua 111.3 / 112.1 / 117.3.
* Figures (extracted: the drawn sampler's extraction, layout and cells of e9d8b7e; tt: signoff sim signoff/sampler.toml
*   sampler_race --corner tt; ss: signoff sim signoff/igmara.toml sampler_race --corner ss; tt / ss): decide_settle_ps
*   328.73 / 420.38 (s = +15; s = -15: 324.73 / 416.32); dt_od0p1 / 1 / 5 / 20 / 50: tt 404.8 / 349.2 / 312.0 /
*   283.8 / 269.4, ss 526.0 / 449.4 / 395.8 / 355.9 / 336.0 ps (table_trim 15, the 1 the later sign); regen_tau1 /
*   tau0 24.15 / 24.25, 33.28 / 33.35 ps; tap_fall_ps 58.73 / 81.14; kickback_mv -0.501 / -0.219 (peak 0.576 /
*   0.551 mV); thresholds after a 1 / after a 0 at s = -15: +8.50 / -51.86, +2.64 / -51.27 mV, at s = +15: +56.18 /
*   -6.94, +54.37 / -2.01 mV (the table's 9.2 uV brackets); clk_rise 54.1 / 65.0 ps; supply_ua 137.1 / 136.4.
*   The fit's form (the same commands with --at racefit=1) printed at tt and at ss every figure of s = +15 as the
*   row's form did, to the last digit (the same runs on the same thresholds), but for tap_fall_ps 58.53 / 80.67 ps
*   (s = +15 alone; the row's form's is s = -15's at both) and clk_rise_ps at ss 64.976 against 64.968 ps (read on
*   the first timing run: s = +15 there, s = -15 in the row's form). At ff (--corner ff --at racefit=1, before the
*   bisection runs' save): dt_od0p1 / 1 / 5 / 20 / 50 306.7 / 272.9 / 248.4 / 228.7 / 218.4 ps, regen_tau1 / tau0
*   14.65 / 14.85 ps, tap_fall_ps 47.54, thresholds at s = +15 +60.11 / -8.47 mV (the predictions held: no search
*   repeated); the row's form not run at ff.
* Against the previous form (the real ladder, no predicted windows: this deck at e9d8b7e, extracted, signoff sim
*   signoff/igmara.toml sampler_race at tt and at ss): the four thresholds of 0.59 mV brackets the same to the last
*   digit at both corners (the same brackets, as the predicted windows must give); of the table's refined ones,
*   after a 1 the same at both (56.1813, 54.3686 mV), after a 0 -6.9443 against -6.9901 mV at tt (5 brackets of
*   9.2 uV) and -2.0096 against -2.1469 mV at ss (15 brackets). decide_settle_ps within 0.01 ps at both; dt_od1..50
*   within 0.16 ps; dt_od0p1 404.82 against 403.27 ps at tt, 525.99 against 526.36 at ss, so regen_tau1 / tau0
*   24.15 / 24.25 against 23.54 / 23.40 ps at tt and 33.28 / 33.35 against 33.43 / 33.93 at ss; the 0's 20 mV
*   decision (decide0) 0.04 ps earlier at tt, 0.18 / 0.24 ps (s = +15 / -15) at ss; supply_ua the same at tt,
*   136.42 against 137.22 uA at ss (sampler 0's current in the 0's runs 139.9 / 139.5 against 141.5 / 141.1 uA,
*   the 1's the same); kickback_mv -0.5008 / -0.2187 against -0.4991 / -0.2180 mV (peak 0.5760 / 0.5511 against
*   0.5747 / 0.5506); tap_fall, reset, clk_rise within 0.01 ps. vref itself at the kickback's two instants agreed
*   within 3 uV in every row run at both corners, so the 0's shifts (its refined threshold, its decision and its
*   supply current at ss) are not a reference that moved: most likely the step control (the ladder's nodes take part
*   in ngspice's step choice; the step moves a threshold by mV, above), not checked further. The 1's 0.1 mV run at
*   tt had the same threshold and level in both forms, and its 1.55 ps is within the table's own resolution (a
*   9.2 uV bracket is +-4.6 uV about its mid-point: +-1.1 ps at 0.1 mV and a tau of 24 ps). The previous form was
*   not run through signoff/sampler.toml: its netlist there differs from signoff/igmara.toml's only in how the
*   clkbuf, srlatch and ladder netlists are written (the same devices), and at tt the new deck's s = +15 figures
*   were the same through both (the fit's form through signoff/igmara.toml, the row's through signoff/sampler.toml).
* With the array from fixture/sampler_array.sp (signoff sim signoff/igmara.toml sampler_race --corner ss, layout and
*   cells of cc64212, 2026-12-20): all 52 printed name = value lines the same to the last digit as the CI run's at
*   391ffd7 (the deck before the include; decide_settle_ps 420.383); 542 CPU s. The fit's form at tt, in the fit of
*   signoff sim signoff/igmara.toml model --corner tt at 11bd888: its 40 name = value lines the same as in the fit
*   of make model-params at ca905bb. Not run with the include: the row's form at tt and ff, signoff/sampler.toml.
* Cost (CPU, user + system; the machine's 8 cores shared with other runs; extracted; /usr/bin/time of the signoff
*   sim command, its extraction a few seconds of it): the row's form 558 s at tt (signoff/sampler.toml; 643 s
*   without the bisection runs' save), 582 s at ss (signoff/igmara.toml, without that save; not run with it): 35 /
*   36 bisection transients of 3.35 ns, 4 row runs of 4.5 ns, 8 table runs of 3.55 ns; the fit's form 408 s at tt
*   (450 s without the save), 349 s at ss (440 s without), 372 s at ff (without the save; not run with it):
*   23 / 24 / 23 bisection transients, 2 row runs, 8 table runs. The previous form (48 bisection transients, the
*   real ladder), signoff/igmara.toml: 985 s at tt (ngspice's own CPU time), 951 s at ss; in the model's fit at ss
*   it took 835 s. The network in place of the real ladder: 11.6 against about 15 s
*   a bisection transient at tt. The schematic runs above (the form before these): 748 / 737 / 748 s at tt / ss /
*   ff: 48 bisection runs of 3.35 ns (about 390 time points each, 70 % of the time), 4 row runs of 4.5 ns and 8
*   table runs of 3.55 ns. The earlier form (18 bisection transients of 5.15 ns at a 20 ps
*   step, two race transients of 5.7 ns at a 5 ps step, no table) cost 244 s at tt and about 300 s at ss.
* Failures met (cause, fix):
* - The earlier form measured the 1 and the 0 in one transient and bisected both at once: the 1's threshold
*   depended on the outcome of the 0 two clock periods before it, so that the 1's "0.1 mV" run sat about 0.5 mV
*   from its threshold (at tt its time rose only 19 ps from 1 mV to 0.1 mV, the 0's 46 ps). Fix: each sign in its
*   own runs, with its own history (above).
* - A coarse bisection at a 20 ps step and a fine one at 10 ps: the two steps' thresholds lay up to 2.8 mV apart
*   (ff), so the fine window widened in two of the four searches at ff. Fix: one bisection, at the timing runs' step.
* - Everything at a 20 ps largest step (to cut the cost to 550 CPU s): the 0.1 mV decision unresolved at ff (above).
*   Kept at 10 ps.
* - A grid of pwl breakpoints every 2 ps over each decision (to hold the step there): ngspice cut its step after
*   every breakpoint, 4117 time points a run against 211. Not used.
* - ngspice's vector(n) holds 0 .. n-1, not zeros: running maxima started at 1 s. Fix: vector(n) * 0.
* - The ladder as a Thevenin network with an ideal 7.2 pF for its decap (tt, extracted, signoff sim signoff/
*   igmara.toml): kickback_mv -0.5071 against the real ladder's -0.4991 mV (1.6 % more: the kit's four MIM
*   capacitors hold 7.27 pF at the nominal kit, and the ladder has 20 fF of wire of its own), the 1's refined
*   threshold two brackets higher (56.1996 against 56.1813 mV). Fix: the ladder's own decap devices and wire in the
*   network (kickback within 0.3 %, that threshold the same).
.param vcode = 28
.param dfecode = 3
.param racefit = 0
.param racesign = 2
.param thr1guess = 56
.param tapguess = 58
.param trimguess = 54
.csparam dfc = {dfecode}
.csparam rfit = {racefit}
.csparam rsgn = {racesign}
.csparam thg = {thr1guess/1000}
.csparam tapg = {tapguess/1000}
.csparam trmg = {trimguess/1000}
.param vrv = 0.175
.csparam vh = {vdd/2}
.csparam vsv = {vdd}
vsup vdd 0 {vdd}
vsa vdda 0 {vdd}
vq vddq 0 {vddq}
* the samplers' surroundings (fixture/sampler_array.sp): the clock phases with their drivers, wires, clock buffers
* and the receiver's other clock loads; the reference, the vref ladder's output at code vcode as its Thevenin network
.include fixture/sampler_array.sp
xclk ck0 ck90 ck180 ck270 vdd sa_clocks
xvref vref sa_vref code={vcode}
* data: one level an interval of 500 ps from 0.35 ns, intervals 0..4 for samplers 0, 1, 2, 3, 0 (see the header);
* the control section sets the levels of every run by an alter of the pwl vector (these are the netlist's start
* values, the form of a run of the 1 after a 1)
vdq dq0 0 pwl(0 {vrv-0.15} 1.85n {vrv-0.15} 1.9n {vrv+0.15} 2.35n {vrv+0.15} 2.4n {vrv} 2.85n {vrv}
+ 2.9n {vrv+0.15} 4.5n {vrv+0.15})
rdq dq0 dq 24
cdq dq 0 400f
Cw_dq dq 0 25f
* DFE code and trims (static levels, shared by the four samplers)
vdf2 f2 0 {vdd*(floor(dfecode/4)-2*floor(dfecode/8))}
vdf1 f1 0 {vdd*(floor(dfecode/2)-2*floor(dfecode/4))}
vdf0 f0 0 {vdd*(dfecode-2*floor(dfecode/2))}
vt4 t4 0 dc 0
vt3 t3 0 dc {vdd}
vt2 t2 0 dc {vdd}
vt1 t1 0 dc {vdd}
vt0 t0 0 dc {vdd}
* the four samplers (A = xs0, B = xs1), their srlatches and the latches' loads
xs0 vdda 0 dq vref 0 ck0 ck180 o3p o3n f2 f1 f0 t4 t3 t2 t1 t0 o0p o0n sampler
xs1 vdd 0 dq vref 0 ck90 ck270 o0p o0n f2 f1 f0 t4 t3 t2 t1 t0 o1p o1n sampler
xs2 vdd 0 dq vref 0 ck180 ck0 o1p o1n f2 f1 f0 t4 t3 t2 t1 t0 o2p o2n sampler
xs3 vdd 0 dq vref 0 ck270 ck90 o2p o2n f2 f1 f0 t4 t3 t2 t1 t0 o3p o3n sampler
* the samplers' output routes, their srlatches and the latches' loads (fixture/sampler_array.sp)
xlat o0p o0n o1p o1n o2p o2n o3p o3n vdd sa_latches
.control
op
let vrop = v(vref)
set vrs = "$&vrop"
destroy all
echo "vref at code: $vrs V"
let vr = $vrs
let vhi = vr + 0.15
let vlo = vr - 0.15
* the code's bits: en[k] = 1 when bit k is set (its gates ga_k / gb_k carry the tap)
let en = vector(3) * 0
let en[2] = floor(dfc / 4) - 2 * floor(dfc / 8)
let en[1] = floor(dfc / 2) - 2 * floor(dfc / 4)
let en[0] = dfc - 2 * floor(dfc / 2)
let nen = en[0] + en[1] + en[2]
* the table's overdrives (mV); ods[3], 20 mV, is the row's
compose ods values 0.1 1 5 20 50
* brackets of the thresholds in force (V from vref), index j = 2 st + sg: trim end st (0: s = -15, 1: s = +15),
* sg = 1 the 1 after a 1, sg = 0 the 0 after a 0
let blo = vector(4) * 0
let bhi = vector(4) * 0
* the row's figures per trim end and sign (index j), and the table per sign (dta: the 1, dtb: the 0) and overdrive
let rst = vector(4) * 0
let rdh = vector(4) * 0
let rfl = vector(4) * 0
let rrs = vector(4) * 0
let rkb = vector(4) * 0
let rkp = vector(4) * 0
let rop = vector(4) * 0
let ria = vector(4) * 0
let dta = vector(5) * 0
let dtb = vector(5) * 0
let wst = 0
let tck = 0
let ok = 1
let r10 = 0.1 * vsv
let r90 = 0.9 * vsv
if nen = 0
  echo "sampler_race: DFE code $&dfc enables no unit (no tap), no figure"
  let ok = 0
end
* the signs run (racesign 1: the 1 alone, 0: the 0 alone, 2: both), sgh down to sgl
let sgh = 1
let sgl = 0
let oksg = 0
if rsgn = 2
  let oksg = 1
end
if rfit = 1
  if rsgn = 1
    let sgl = 1
    let oksg = 1
  end
  if rsgn = 0
    let sgh = 0
    let oksg = 1
  end
end
if oksg = 0
  echo "sampler_race: racesign $&rsgn with racefit $&rfit (one sign alone is the fit's form only; 0, 1 or 2), no figure"
  let ok = 0
  let sgh = -1
  let sgl = 0
end
* the bisection runs keep only sampler 0's outp (save: the same solution, less CPU time), the timing runs every
* vector (delete all: no save list)
save v(o0p)
* ---- 1, 2: the thresholds in force, each sign in its own runs: the trim end s = +15 first, then (the row's form,
*      racefit = 0) s = -15; the fit's form (racefit = 1) only s = +15
let nbr = 0
let stlo = 0
if rfit = 1
  let stlo = 1
end
let st = 1
while st > stlo - 1
  let v4 = st * 2 * vh
  alter vt4 dc = $&v4
  let sg = sgh
  while sg > sgl - 1
    let j = 2 * st + sg
    * the prediction (centre pc, half-width pu, V from vref; see the header): the first search's from thr1guess,
    * the others' from the thresholds found before
    let pr = 1
    let pc = 0
    let pu = 0.016
    if st = 1
      if sg = 1
        let pc = thg
        let pu = 0.008
      else
        let pc = (blo[3] + bhi[3]) / 2 - tapg
        if rsgn = 0
          * the 0 alone: no threshold of the 1 in this run
          let pc = thg - tapg
          let pu = 0.024
        end
      end
    else
      if sg = 1
        let pc = (blo[3] + bhi[3]) / 2 - trmg
      else
        let pc = (blo[1] + bhi[1]) / 2 - (blo[3] + bhi[3]) / 2 + (blo[2] + bhi[2]) / 2
        let pu = 0.008
      end
    end
    * the bisection on y, on the timing runs' own step control (2 ps print step, 10 ps largest step), each run to
    * 3.35 ns (the same time points as the timing runs' up to there), sampler 0's outp read at 3.3 ns: 9 steps over
    * vref +- 150 mV (0.59 mV), or, when the bracket stays at an end, 10 steps over +- 300 mV. With a prediction, a
    * step whose trial lies beyond pc +- pu takes the predicted outcome without a run, and a bracket end so taken
    * is checked by one run at it; a check that fails repeats the search without the prediction
    let w = 0.15
    let nit = 9
    let pass = 0
    while pass < 2
      let lo = -w
      let hi = w
      let los = 1
      let his = 1
      let it = 0
      while it < nit
        let ym = (lo + hi) / 2
        let sim = 1
        if pr = 1
          if ym > pc + pu
            let hi = ym
            let his = 0
            let sim = 0
          end
          if ym < pc - pu
            let lo = ym
            let los = 0
            let sim = 0
          end
        end
        if sim = 1
          let y = vr + ym
          if sg = 1
            alter @vdq[pwl] = [ 0 $&vlo 1.85n $&vlo 1.9n $&vhi 2.35n $&vhi 2.4n $&y 2.85n $&y 2.9n $&vhi 4.5n $&vhi ]
          else
            alter @vdq[pwl] = [ 0 $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo 2.4n $&y 2.85n $&y 2.9n $&vlo 4.5n $&vlo ]
          end
          tran 2p 3.35n 0 10p
          meas tran d find v(o0p) at=3.3n
          if d > vh
            let hi = ym
            let his = 1
          else
            let lo = ym
            let los = 1
          end
          destroy all
          let nbr = nbr + 1
        end
        let it = it + 1
      end
      * the check of a bracket end taken from the prediction: a 0 at lo, a 1 at hi
      let miss = 0
      if los = 0
        let y = vr + lo
        if sg = 1
          alter @vdq[pwl] = [ 0 $&vlo 1.85n $&vlo 1.9n $&vhi 2.35n $&vhi 2.4n $&y 2.85n $&y 2.9n $&vhi 4.5n $&vhi ]
        else
          alter @vdq[pwl] = [ 0 $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo 2.4n $&y 2.85n $&y 2.9n $&vlo 4.5n $&vlo ]
        end
        tran 2p 3.35n 0 10p
        meas tran d find v(o0p) at=3.3n
        if d > vh
          let miss = 1
        end
        destroy all
        let nbr = nbr + 1
      end
      if his = 0
        if miss = 0
          let y = vr + hi
          if sg = 1
            alter @vdq[pwl] = [ 0 $&vlo 1.85n $&vlo 1.9n $&vhi 2.35n $&vhi 2.4n $&y 2.85n $&y 2.9n $&vhi 4.5n $&vhi ]
          else
            alter @vdq[pwl] = [ 0 $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo 2.4n $&y 2.85n $&y 2.9n $&vlo 4.5n $&vlo ]
          end
          tran 2p 3.35n 0 10p
          meas tran d find v(o0p) at=3.3n
          if d < vh
            let miss = 1
          end
          destroy all
          let nbr = nbr + 1
        end
      end
      if miss = 1
        let a = 1000 * pc
        let b = 1000 * pu
        echo "trim end $&st, sign $&sg: the threshold outside its prediction ($&a +- $&b mV), searched again without it"
        let pr = 0
      else
        if lo > -0.999 * w
          if hi < 0.999 * w
            let pass = 2
          end
        end
        if pass < 2
          if pass = 0
            echo "trim end $&st, sign $&sg: the threshold at an end of the +-150 mV window, which widens to +-300 mV"
            let w = 0.3
            let nit = 10
            let pr = 0
            let pass = 1
          else
            echo "sampler_race: trim end $&st, sign $&sg: the threshold at an end of the +-300 mV window"
            let ok = 0
            let pass = 2
          end
        end
      end
    end
    let blo[j] = lo
    let bhi[j] = hi
    let tm = 500 * (lo + hi)
    echo "trim end $&st, sign $&sg: threshold in force $&tm mV from vref"
    let sg = sg - 1
  end
  let st = st - 1
end
* ---- 3: timing runs. Runs 0..3: the row, 20 mV at each trim end and sign, to 4.5 ns; then the table's end (the
*      worse by the row's settle, the first on a tie), its thresholds refined by 6 more steps (9.2 uV); runs 4..11:
*      the table's other overdrives at that end, each sign, to 3.55 ns
compose rrt values 0 0 1 1 0 0 0 0 0 0 0 0
compose rsg values 1 0 1 0 1 0 1 0 1 0 1 0
compose rio values 3 3 3 3 0 0 1 1 2 2 4 4
let nrun = 12
* the fit's form: the row's runs at s = +15 only (runs 2, 3), the table at s = +15
let ir0 = 2 * rfit
* the run on which clk_rise_ps is read: the first timing run (the 0 alone: none)
let irk = ir0
if sgh = 0
  let irk = -1
end
let ir = ir0
if ok = 0
  let ir = nrun
end
while ir < nrun
  if ir = 4
    save v(o0p)
    let s0 = rst[0]
    if rst[1] > s0
      let s0 = rst[1]
    end
    let s1 = rst[2]
    if rst[3] > s1
      let s1 = rst[3]
    end
    let wst = 0
    if s1 > s0
      let wst = 1
    end
    if rfit = 1
      let wst = 1
    end
    let v4 = wst * 2 * vh
    alter vt4 dc = $&v4
    let sg = sgh
    while sg > sgl - 1
      let j = 2 * wst + sg
      let lo = blo[j]
      let hi = bhi[j]
      let it = 0
      while it < 6
        let y = vr + (lo + hi) / 2
        if sg = 1
          alter @vdq[pwl] = [ 0 $&vlo 1.85n $&vlo 1.9n $&vhi 2.35n $&vhi 2.4n $&y 2.85n $&y 2.9n $&vhi 4.5n $&vhi ]
        else
          alter @vdq[pwl] = [ 0 $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo 2.4n $&y 2.85n $&y 2.9n $&vlo 4.5n $&vlo ]
        end
        tran 2p 3.35n 0 10p
        meas tran d find v(o0p) at=3.3n
        if d > vh
          let hi = (lo + hi) / 2
        else
          let lo = (lo + hi) / 2
        end
        destroy all
        let nbr = nbr + 1
        let it = it + 1
      end
      let blo[j] = lo
      let bhi[j] = hi
      let tm = 500 * (lo + hi)
      echo "table at trim end $&wst, sign $&sg: threshold in force $&tm mV from vref (9.2 uV bracket)"
      let sg = sg - 1
    end
    let k = 4
    while k < nrun
      let rrt[k] = wst
      let k = k + 1
    end
  end
  let st = rrt[ir]
  let sg = rsg[ir]
  let io = rio[ir]
  let j = 2 * st + sg
  * a run of a sign not run here is skipped (racesign 0 or 1)
  let skip = 0
  if sg > sgh
    let skip = 1
  end
  if sg < sgl
    let skip = 1
  end
  if skip = 1
    let ir = ir + 1
    continue
  end
  let v4 = st * 2 * vh
  alter vt4 dc = $&v4
  let od = ods[io] / 1000
  if sg = 1
    let y = vr + (blo[j] + bhi[j]) / 2 + od
    alter @vdq[pwl] = [ 0 $&vlo 1.85n $&vlo 1.9n $&vhi 2.35n $&vhi 2.4n $&y 2.85n $&y 2.9n $&vhi 4.5n $&vhi ]
  else
    let y = vr + (blo[j] + bhi[j]) / 2 - od
    alter @vdq[pwl] = [ 0 $&vhi 1.85n $&vhi 1.9n $&vlo 2.35n $&vlo 2.4n $&y 2.85n $&y 2.9n $&vlo 4.5n $&vlo ]
  end
  delete all
  if ir < 4
    tran 2p 4.5n 0 10p
  else
    tran 2p 3.55n 0 10p
  end
  * every measure is preset: a failed meas keeps its old value
  let tc = -1
  meas tran tc when v(ck0)=vh rise=2
  if tc < 0
    let ok = 0
    echo "sampler_race: no second clock edge at sampler 0 (run $&ir)"
    let tc = 2.6e-9
  end
  let tf = tc + 0.9e-9
  let e = -1
  let f = -1
  if sg = 1
    meas tran e find v(o0p) at=$&tf
    meas tran f find v(o3p) at=$&tc
  else
    meas tran e find v(o0n) at=$&tf
    meas tran f find v(o3n) at=$&tc
  end
  if e < vh
    let ok = 0
    echo "sampler_race: sampler 0 did not decide its bit (run $&ir, sign $&sg)"
  end
  if f < vh
    let ok = 0
    echo "sampler_race: sampler 3 did not hold the previous bit at sampler 0's edge (run $&ir, sign $&sg)"
  end
  * per enabled bit k: the gate of the decided side (ga_k for a 1, gb_k for a 0), its level at the end of the
  * clk-high half (tc + 0.9 ns), its 50 % crossing, its first entry within 5 % of its swing, its 90-10 % fall; the
  * other side's gate must stay high, and so must both gates of a bit that is not set
  let x50 = 0
  let x5 = 0
  let xf = 0
  let k = 0
  while k < 3
    if en[k] = 1
      let va = -1
      let vo = -1
      if sg = 1
        meas tran va find v(xs1.ga$&k) at=$&tf
        meas tran vo find v(xs1.gb$&k) at=$&tf
      else
        meas tran va find v(xs1.gb$&k) at=$&tf
        meas tran vo find v(xs1.ga$&k) at=$&tf
      end
      if vo < vh
        let ok = 0
        echo "sampler_race: bit $&k: the gate of the other side fell (run $&ir, sign $&sg)"
      end
      let la = va + 0.05 * (vsv - va)
      let ha = -1
      let sa = -1
      let a9 = -1
      let a1 = -1
      if sg = 1
        meas tran ha when v(xs1.ga$&k)=vh fall=1 td=$&tc
        meas tran sa when v(xs1.ga$&k)=$&la fall=1 td=$&tc
        meas tran a9 when v(xs1.ga$&k)=$&r90 fall=1 td=$&tc
        meas tran a1 when v(xs1.ga$&k)=$&r10 fall=1 td=$&tc
      else
        meas tran ha when v(xs1.gb$&k)=vh fall=1 td=$&tc
        meas tran sa when v(xs1.gb$&k)=$&la fall=1 td=$&tc
        meas tran a9 when v(xs1.gb$&k)=$&r90 fall=1 td=$&tc
        meas tran a1 when v(xs1.gb$&k)=$&r10 fall=1 td=$&tc
      end
      let bad = 0
      if ha < tc
        let bad = 1
      end
      if sa < tc
        let bad = 1
      end
      if a9 < tc
        let bad = 1
      end
      if a1 < a9
        let bad = 1
      end
      if bad = 1
        let ok = 0
        echo "sampler_race: bit $&k: a crossing of the decided side's gate was not found (run $&ir, sign $&sg)"
      end
      if ha - tc > x50
        let x50 = ha - tc
      end
      if sa - tc > x5
        let x5 = sa - tc
      end
      if a1 - a9 > xf
        let xf = a1 - a9
      end
    else
      let va = -1
      let vb = -1
      meas tran va find v(xs1.ga$&k) at=$&tf
      meas tran vb find v(xs1.gb$&k) at=$&tf
      if va < vh
        let ok = 0
        echo "sampler_race: ga$&k of a bit that is not set fell (run $&ir)"
      end
      if vb < vh
        let ok = 0
        echo "sampler_race: gb$&k of a bit that is not set fell (run $&ir)"
      end
    end
    let k = k + 1
  end
  let dt = 1e12 * x50
  let odm = ods[io]
  echo "run $&ir (trim end $&st, sign $&sg, overdrive $&odm mV): the decided side's tap gates at 50 % $&dt ps after the clk pin's 50 % crossing"
  if ir > 3
    if sg = 1
      let dta[io] = dt
    else
      let dtb[io] = dt
    end
  end
  if ir < 4
    * the row: settle, fall, sampler 0's output, its reset, the kickback on vref at sampler 1
    let rst[j] = 1e12 * x5
    let rdh[j] = dt
    let rfl[j] = 1e12 * xf
    let p = -1
    if sg = 1
      meas tran p when v(o0p)=vh rise=1 td=$&tc
    else
      meas tran p when v(o0n)=vh rise=1 td=$&tc
    end
    if p < tc
      let ok = 0
      echo "sampler_race: sampler 0's output crossing not found (run $&ir)"
    end
    let rop[j] = 1e12 * (p - tc)
    * sampler 0's reset: its clk falling 50 % to the last of the decided side's enabled gates back at 50 %
    let cf = -1
    meas tran cf when v(ck0)=vh fall=1 td=$&tc
    if cf < tc
      let ok = 0
      echo "sampler_race: sampler 0's clock fall not found (run $&ir)"
      let cf = tc
    end
    let trs = 0
    let k = 0
    while k < 3
      if en[k] = 1
        let rf = -1
        if sg = 1
          meas tran rf when v(xs1.ga$&k)=vh rise=1 td=$&cf
        else
          meas tran rf when v(xs1.gb$&k)=vh rise=1 td=$&cf
        end
        if rf < cf
          let ok = 0
          echo "sampler_race: bit $&k: the gate did not rise at sampler 0's reset (run $&ir)"
        end
        if rf - cf > trs
          let trs = rf - cf
        end
      end
      let k = k + 1
    end
    let rrs[j] = 1e12 * trs
    * kickback: vref at sampler 1's decision (its deciding output at 50 %) less vref at the start of its clock edge
    * (its clk pin at 10 %, its first edge after sampler 0's), and the largest deviation from it between the two
    let q = -1
    let u = -1
    meas tran q when v(ck90)=$&r10 rise=1 td=$&tc
    if q > tc
      if sg = 1
        meas tran u when v(o1p)=vh rise=1 td=$&q
      else
        meas tran u when v(o1n)=vh rise=1 td=$&q
      end
    end
    if u < q
      let ok = 0
      echo "sampler_race: sampler 1's clock edge or decision was not found (run $&ir)"
      let q = tc
      let u = tf
    end
    meas tran wa find v(vref) at=$&q
    meas tran wb find v(vref) at=$&u
    meas tran wx max v(vref) from=$&q to=$&u
    meas tran wn min v(vref) from=$&q to=$&u
    let rkb[j] = 1000 * (wb - wa)
    let rkp[j] = 1000 * (wx - wa)
    if 1000 * (wa - wn) > rkp[j]
      let rkp[j] = 1000 * (wa - wn)
    end
    meas tran ia avg i(vsa) from=2.45n to=4.45n
    let ria[j] = -1e6 * ia
    if ir = irk
      let c10 = -1
      let c90 = -1
      meas tran c10 when v(ck0)=$&r10 rise=2
      meas tran c90 when v(ck0)=$&r90 rise=2
      let tck = 1e12 * (c90 - c10)
    end
    let a = rst[j]
    let b = rop[j]
    let c = rkb[j]
    let g = rkp[j]
    echo "trim end $&st, sign $&sg: settle $&a ps; sampler 0's output at 50 % $&b ps; kickback at sampler 1 $&c mV, peak $&g mV"
  end
  destroy all
  let ir = ir + 1
end
* ---- 4: the figures
* the table's 20 mV entry: the row's run at the table's end
let dta[3] = rdh[2 * wst + 1]
let dtb[3] = rdh[2 * wst]
if rsgn < 2
* ---- one sign alone (the fit's form, racesign 0 or 1): that sign's figures, the sign in their names
let sn = sgh
let j = 2 * wst + sn
let dts = dta
if sn = 0
  let dts = dtb
end
if ok = 1
  * the table's sanity: a smaller overdrive decides later (the two signs' regeneration is compared by the fit)
  let io = 0
  while io < 4
    if dts[io] <= dts[io + 1]
      let ok = 0
    end
    let io = io + 1
  end
  if ok = 0
    echo "sampler_race: the decision time does not fall with the overdrive (sign $&sn): the table is not usable"
  end
end
echo "bisection transients (3.35 ns): $&nbr"
if ok = 1
  echo "race_sign = $&sn"
  let a = rst[j]
  echo "settle{$&sn}_trim_p15_ps = $&a"
  let a = rdh[j]
  echo "decide{$&sn}_trim_p15_ps = $&a"
  let a = rfl[j]
  echo "tap_fall{$&sn}_trim_p15_ps = $&a"
  echo "tap_fall{$&sn}_ps = $&a"
  let a = rrs[j]
  echo "reset{$&sn}_trim_p15_ps = $&a"
  let a = rkb[j]
  echo "kickback{$&sn}_trim_p15_mv = $&a"
  let a = rkp[j]
  echo "kickback_peak{$&sn}_trim_p15_mv = $&a"
  let a = 500 * (blo[j] + bhi[j])
  echo "thr{$&sn}_trim_p15_mv = $&a"
  if sn = 1
    echo "clk_rise_ps = $&tck"
  end
  let a = ria[j]
  echo "supply{$&sn}_ua = $&a"
  let io = 0
  while io < 5
    let a = dts[io]
    let odm = ods[io]
    echo "table, overdrive $&odm mV: sign $&sn $&a ps"
    if io = 0
      echo "dt{$&sn}_od0p1_ps = $&a"
    end
    if io = 1
      echo "dt{$&sn}_od1_ps = $&a"
    end
    if io = 2
      echo "dt{$&sn}_od5_ps = $&a"
    end
    if io = 3
      echo "dt{$&sn}_od20_ps = $&a"
    end
    if io = 4
      echo "dt{$&sn}_od50_ps = $&a"
    end
    let io = io + 1
  end
  let a = 30 * wst - 15
  echo "table_trim = $&a"
  let a = (dts[0] - dts[1]) / ln(10)
  echo "regen_tau{$&sn}_ps = $&a"
  echo "the fit's form (racefit 1), sign $&sn alone: s = +15; the other sign's figures are in its own run"
else
  echo "sampler_race: a threshold, a decision or a crossing could not be measured, no figure"
end
else
* ---- both signs in one run (racesign 2)
if ok = 1
  * the table's sanity: in each sign a smaller overdrive decides later
  let io = 0
  while io < 4
    if dta[io] <= dta[io + 1]
      let ok = 0
    end
    if dtb[io] <= dtb[io + 1]
      let ok = 0
    end
    let io = io + 1
  end
  if ok = 0
    echo "sampler_race: the decision time does not fall with the overdrive in each sign: the table is not usable"
  end
  * and the two signs' regeneration (0.1 against 1 mV) agree within 20 %: a 0.1 mV decision that the step control
  * did not resolve (seen at a 20 ps largest step at ff) is a table that is not usable
  let g1 = dta[0] - dta[1]
  let g0 = dtb[0] - dtb[1]
  let bad = 0
  if abs(g1 - g0) > 0.2 * g1
    let bad = 1
  end
  if abs(g1 - g0) > 0.2 * g0
    let bad = 1
  end
  if bad = 1
    let ok = 0
    echo "sampler_race: the 1's and the 0's time from 1 to 0.1 mV differ by over 20 % ($&g1 / $&g0 ps): the table is not usable"
  end
end
echo "bisection transients (3.35 ns): $&nbr"
if ok = 1
  let st = stlo
  while st < 2
    let j1 = 2 * st + 1
    let j0 = 2 * st
    let ds = rst[j1]
    if rst[j0] > ds
      let ds = rst[j0]
    end
    let d1 = rdh[j1]
    let d0 = rdh[j0]
    let fl = rfl[j1]
    if rfl[j0] > fl
      let fl = rfl[j0]
    end
    let rs = rrs[j1]
    if rrs[j0] > rs
      let rs = rrs[j0]
    end
    let kb = rkb[j1]
    if abs(rkb[j0]) > abs(kb)
      let kb = rkb[j0]
    end
    let kp = rkp[j1]
    if rkp[j0] > kp
      let kp = rkp[j0]
    end
    let t1 = 500 * (blo[j1] + bhi[j1])
    let t0 = 500 * (blo[j0] + bhi[j0])
    if st = 0
      echo "settle_trim_m15_ps = $&ds"
      echo "decide1_trim_m15_ps = $&d1"
      echo "decide0_trim_m15_ps = $&d0"
      echo "tap_fall_trim_m15_ps = $&fl"
      echo "reset_trim_m15_ps = $&rs"
      echo "kickback_trim_m15_mv = $&kb"
      echo "kickback_peak_trim_m15_mv = $&kp"
      echo "thr1_trim_m15_mv = $&t1"
      echo "thr0_trim_m15_mv = $&t0"
    else
      echo "settle_trim_p15_ps = $&ds"
      echo "decide1_trim_p15_ps = $&d1"
      echo "decide0_trim_p15_ps = $&d0"
      echo "tap_fall_trim_p15_ps = $&fl"
      echo "reset_trim_p15_ps = $&rs"
      echo "kickback_trim_p15_mv = $&kb"
      echo "kickback_peak_trim_p15_mv = $&kp"
      echo "thr1_trim_p15_mv = $&t1"
      echo "thr0_trim_p15_mv = $&t0"
    end
    let st = st + 1
  end
  echo "clk_rise_ps = $&tck"
  let a = (ria[2] + ria[3]) / 2
  echo "supply_ua = $&a"
  let io = 0
  while io < 5
    let a = dta[io]
    if dtb[io] > a
      let a = dtb[io]
    end
    let b = dta[io]
    let c = dtb[io]
    let odm = ods[io]
    echo "table, overdrive $&odm mV: the 1 $&b ps, the 0 $&c ps"
    if io = 0
      echo "dt_od0p1_ps = $&a"
    end
    if io = 1
      echo "dt_od1_ps = $&a"
    end
    if io = 2
      echo "dt_od5_ps = $&a"
    end
    if io = 3
      echo "dt_od20_ps = $&a"
    end
    if io = 4
      echo "dt_od50_ps = $&a"
    end
    let io = io + 1
  end
  let a = 30 * wst - 15
  echo "table_trim = $&a"
  let a = (dta[0] - dta[1]) / ln(10)
  echo "regen_tau1_ps = $&a"
  let a = (dtb[0] - dtb[1]) / ln(10)
  echo "regen_tau0_ps = $&a"
  * tap_fall_ps over the runs made (the fit's form: the row's runs at s = +15)
  let a = rfl[3]
  let k = 2 * stlo
  while k < 4
    if rfl[k] > a
      let a = rfl[k]
    end
    let k = k + 1
  end
  echo "tap_fall_ps = $&a"
  if rfit = 1
    echo "the fit's form (racefit 1): s = +15 alone; the row's decide_settle_ps, kickback_mv and kickback_peak_mv not printed"
  else
    let a = rkb[0]
    let k = 1
    while k < 4
      if abs(rkb[k]) > abs(a)
        let a = rkb[k]
      end
      let k = k + 1
    end
    echo "kickback_mv = $&a"
    let a = rkp[0]
    let k = 1
    while k < 4
      if rkp[k] > a
        let a = rkp[k]
      end
      let k = k + 1
    end
    echo "kickback_peak_mv = $&a"
    let a = rst[0]
    let k = 1
    while k < 4
      if rst[k] > a
        let a = rst[k]
      end
      let k = k + 1
    end
    echo "decide_settle_ps = $&a"
  end
else
  echo "sampler_race: a threshold, a decision or a crossing could not be measured, no figure"
end
end
.endc
.end
