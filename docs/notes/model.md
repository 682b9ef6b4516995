# Model: design notes

The peak-distortion model of the read lane (model/pd_model.py), its parameters (model/params.py, schema
"igmara-model-params/2"), the DFE budget on it (model/budget.py), the fit of its parameters from block simulations
(model/fit.py, decks benches/model_*.sp) and the model stage of benches `model` and `lane` (model/stage.py). Every
figure here is a model figure on parameters fitted from schematic simulations (transistors, estimated wire loads),
unless it says otherwise.

## Equations

Times are measured from the DQS pad crossing at the leading boundary of the bit concerned (DQS is edge-aligned,
one crossing a bit). p(t) is the single-bit pulse at the samplers' dq input above low_v; D_k(c) the strobe delay of
code c to sampler k's clock pin (whole, interfaces section 2); j(c) the whole number of UIs between the launching
crossing and the bit decided (common to the four samplers: the j whose main cursor p(mean D + aperture - j UI) is
largest); s_k = D_k + aperture - j UI the sampling instant; c_k = D_k - j UI the clock crossing.

Sampler k decides bit n, sampler k-1 decided bit n-1:

    v_n  = low_v + sum_m b_{n-m} p(s_k + m UI)
    th_n = vref_v[vref] + cm_offset_v[vref] + offset_v[k] + trim_shift_v[trim_k]
           + (dfe_mid_v[dfe] + (d_{n-1} - 1/2) dfe_tap_v[dfe]) cm_tap_scale[vref] f_n
    f_n  = clip(1/2 + 0.8 (s_k - (c_{k-1} - UI) - t50(|v_{n-1} - th_{n-1}|)) / tap_rise_s, 0, 1)

The direct DFE (the reference design's quarter-rate receiver, "A Single-Ended NRZ Transceiver in 28-nm CMOS Process
with Power-Isolated LVSTL Driver and 3-Stage Sampler for Low-Power Memory Interfaces", Section III.A-B) feeds each
sampler's decision straight into the next sampler's DFE (here the gates of its DFE units, one OAI21 a code bit and
side), with no latch or loop unrolling between: the
decision must resolve and its tap settle within the UI before the next sampler's instant, and a small overdrive
(slow regeneration) makes it late. That is the race that f_n charges.

t50(od) is race_t50_s interpolated in ln(od) (the table of benches/sampler_race.sp at 0.1, 1, 5, 20 and 50 mV
from the threshold in force), held at its last value above the table (a larger overdrive decides no later, so this
is a bound), and below the table's first overdrive the regenerative log law t50(od_0) + tau ln(od_0/od), tau from
the table's first two points (0.1 and 1 mV, both in the latch's regeneration: regen_tau1_ps and regen_tau0_ps of
the bench). t50 is the time to the next sampler's enabled DFE gates at 50 % (the latest), tap_rise_s their 90-10 %
fall. f_n = 0 is the state before the deciding sampler resolves: both its outputs are low through its reset (the
output inverters sit on X nodes that the clk-low pfets precharge high: cells/sampler.sch), so every DFE gate of the
next sampler is high and no unit is on: no tap and no mid-point shift. The DFE's part of the threshold (dfe_mid_v
and the signed half tap) therefore comes with f_n. The previous decision of sampler k-1, four bits earlier, is
reset when its clock falls: its gates are back at 50 % 390..690 ps later (reset_trim_*_ps of
benches/sampler_race.sp, ff..ss), about 0.8 ns before sampler k's clock edge: it leaves no tap. race=False (the memoryless model) sets f_n = 1.

Peak distortion: every pattern of 13 enumerated bits is evaluated for each sampler: the race-aware model enumerates
the pre-cursor, the main cursor and 9 post-cursors, and follows the race back two levels (f_n from od_{n-1},
f_{n-1} from od_{n-2}, bit n-2's own tap settled); the memoryless model enumerates 11 post-cursors. Cursors outside
the enumerated span, to the end of the pulse's window (240 UI), are charged to bit n by peak distortion (their
positive sum raises every 0, their negative sum lowers every 1), and so is the far tail beyond the window, as its
sum (far_tail: the window's last 40 UI extrapolated as an exponential, exact for an exponential tail), at the delay
code's own instant. The fit fails when it exceeds +-1 mV anywhere in the UI (model/fit.py check_far_tail), and when
the DC swing high_v - low_v differs from the window's cursors and the far tail by more than 3 % of the swing. capture() holds every cursor of the window on the periodic sequence (repeated as often
as the window needs) and the far tail times the sequence's density of 1s. Previous decisions are taken as right. Eye height =
worst 1 less worst 0 of v_n - th_n, worst of the four samplers; a sampler's eye width = the run of instant shifts (all
four clocks moved together, as a delay code moves them) around the trained instant with a positive height, edges by
bisection to 0.01 ps; the lane's eye width = the window common to the four samplers, the earliest right edge less
the latest left edge (in those shifts; it was the smallest of the four widths, which overstates the window when the
samplers' instants differ: at tt on the 240 UI pulse 0.8785 UI against each sampler's 0.8876 UI). The margin map (64 vref x 64 delay codes) passes where every pattern of every sampler is decided right.

Margins at 1e-12 (stretch rows, estimates): margin_mv_1e12 = eye height - 2 x 7.03 x noise_vrms; margin_ui_1e12 =
the span where the bathtub BER(x) = Q((x - left)/sigma_t) + Q((right - x)/sigma_t) is at most 1e-12, sigma_t =
jitter_rms_s, left and right the common window's edges (it was the worst sampler's own window).

## Parameters and where each comes from (model/fit.py)

| field | deck | analysis and figure |
|---|---|---|
| low_v, high_v | benches/model_levels.sp | op: the link into the odt cell, driver low / high (pad_low_mv, pad_high_mv) |
| pulse_t0_s, pulse_dt_s, pulse_v | benches/model_pulse.sp, benches/model_pulse_far.sp | tran: the near deck, the three links into the receiver's input (odt cells, the four samplers' dq inputs with their clocks running, the 25 fF dq route, dqs_rx on the DQS pads), to 26.7 ns; dq(t) less dq at the same phase of the samplers' 2 ns clocks before the lone 1's launch (10 ns earlier, or whole clock periods more), 5 ps samples from 1 UI before to 15 UI after the DQS pad crossing; the far deck, the DQ link with its odt and route alone (no samplers, no DQS, 50 ps largest step), the same stimulus to 136.7 ns, less its own baseline, from 15 to 240 UI; the two within 0.1 mV of each other from 15 to 20 UI (fit.py pulse_from_runs); the far tail beyond the window (extrapolated from its last 40 UI) within +-1 mV, the DC balance within 3 % of the swing (fit.py check_far_tail) |
| vref_v | benches/model_vref.sp | op at each code, the ladder alone (its DC output; benches/vref_ladder.sp reads the same values with the four samplers on vref, clocks static): vref_c{code}_mv |
| dfe_tap_v | benches/model_taps.sp | tran bisections, four samplers each with its own DFE code on its own Thevenin copy of the ladder's output at vref code 28, in steady state (four warm-up evaluations first): tp_v28_d{code}_th1_mv less tp_v28_d{code}_th0_mv; code 0 (the DFE off) within +-2 mV, codes 1..7 positive (fit.py _thresholds, model/budget.py TAP0_BOUND_V); the deck's run of sets 1 and 2 (tapsets = 1, fit.py taps_figures) |
| cm_tap_scale, cm_offset_v | benches/model_taps.sp | the same bisections at DFE code 4 and vref codes 4, 8, 12, 20, 28, 36, 40, 44, 52: the tap against the one at code 28, and the mid-point of the two thresholds less trim_shift_v[16]; the other codes interpolated linearly, flat beyond 4 and 52 (fit.py parse_cm); code 28 from the run of sets 1 and 2, the others from the deck's run of sets 3 and 4 (tapsets = 2), side by side |
| trim_shift_v | benches/model_trim.sp | tran bisections at twelve codes (final brackets 0.18 to 0.19 mV), trim_c{code}_mv (the cell's own systematic offset included), each side of the sign its own run (trimside = 1, 2; fit.py trim_figures); the others composed from the bits' weights (fit.py parse_trim, within 0.84 mV of all 32 codes at tt) |
| offset_v | none | 0: the lane's samplers have no mismatch |
| aperture_s | benches/model_aperture.sp | a +-30 mV data step swept against the clock (bisection): aperture_ps |
| noise_vrms | benches/model_aperture.sp | estimate: sqrt(4 kT / C) / gain from the integrating gain (noise_gain) and the integrating-node capacitance (noise_cint_ff, charge over voltage: an overstatement, so the noise is if anything underestimated) |
| jitter_rms_s | none | assumption: 5 ps rms (DRAM DQS and strobe-path supply noise together), not simulated |
| race_overdrive_v, race_t50_s, tap_rise_s | benches/sampler_race.sp | tran, the samplers' array on real phases (the row's bench, run by the fit at its corner in its fit form, after the other decks, at the vref code that they predict for the training: fit.py predict_trained_vref): dt{1,0}_od{0p1,1,5,20,50}_ps (clk pin at 50 % to the latest enabled DFE gate at 50 %, from the threshold in force, each sign its own run, racesign = 1 and 0, side by side; the larger of the two signs, fit.py merge_race_signs), tap_fall{1,0}_ps (the gates' largest 90-10 % fall) |
| strobe_delay_s | benches/model_strobe.sp | tran stepping 8 of the 64 codes (0, 10, 21, 31, 32, 42, 53, 63), a rising and a falling edge each, timed at the pins and at four taps of the line: the others composed from the bits' weights and their runs' junctions (fit.py strobe_from_taps, within 1.41 / 1.35 / 2.05 ps of benches/strobe_delay.sp's 64 codes at tt / ss / ff, docs/notes/strobe.md); it was 20 codes composed group by group (strobe_from_groups) before |

## Design failures and fixes (in order)

1. Race deck with overdrives down to 1 mV: the decisions of a 0 at -1 and -2 mV went the wrong way at tt. A's
   threshold in the two-sampler set-up sits a few mV below vref (the kickback that the two samplers leave on vref
   through the ladder's 3 kohm depends on the previous decisions). Fix: the table starts at 5 mV and the model takes
   the regenerative log law below it.
2. `let` vectors made while a transient's plot was current vanished with `destroy` (ngspice): the aperture deck
   printed nothing. Fix: vectors made before the first transient (the constant plot).
3. Trim deck, first cut: 32 codes x 10 bisection steps of 3.3 ns: 258 CPU s at tt. A one-cycle (1.3 ns) version
   put the thresholds 1.0 mV higher at s = 0 and 2.6 mV higher at s = -15 (vref's 5 ns time constant still settling
   from the operating point): not used. Fix: two cycles as benches/sampler_offset.sp, full window only at s = 0,
   +-3 mV windows about the previous code's threshold elsewhere: 148 CPU s, within 0.25 mV of the first cut.
4. Pulse deck on the whole receiver (spice/igmara_rx.sp): 128 CPU s at tt. The receiver's input alone (odt, four
   samplers with their clocks from kit inverter pairs, routes, dqs_rx on the DQS pads): 62 CPU s, the same pulse
   (peak 255.4 against 255.6 mV at the same instant, h1 38.59 against 38.57 mV at tt).
5. The pulse's memory: at tt the cursors from -1 to 8 UI summed to 323 mV against a 346 mV DC swing, so the
   skin-effect tail past 9 UI still held 23 mV. The window was widened to 17 UI (15 mV left beyond it, not in the
   model: the model's pulse ends there), and later to 240 UI (failure 12).
6. Bit association: "the instant within half a UI of the pulse's peak" took the wrong bit when the instant sat on
   the pulse's fast rising edge (the peak is 0.25 UI before the pulse's centre of area). Fix: the bit whose main
   cursor is largest.
7. benches/vref_ladder.sp, once it printed vref_c{code}_mv, also ran a 900 ns transient of
   four clocked samplers (its settling and kickback part): over 9 CPU minutes at tt and still running when the
   fit's 20-minute limit for it came near. Fix: benches/model_vref.sp, its DC part alone (12 s at tt).
8. The fit still cost about 17 CPU minutes a corner, twice a corner in CI (benches model and lane). benches/
   strobe_delay.sp (391 ns, about 11 CPU minutes) gave way to benches/model_strobe.sp: first the eight codes that
   weigh each code bit, composed as a sum of the bits' single weights, which fell up to 141 ps short at ss (the
   higher bits' loads slow the edges, and the lower bits' loads then add more delay: steps of 11..19 ps below code 32,
   15..23 ps above); then 20 codes (127 ns, about 4 CPU minutes) composed group by group, within 3.0 ps. model_trim
   went from 32 codes to 12 (3.2 minutes in place of about 7). benches/sampler_dfe.sp (four samplers on the real
   ladder since the sampler benches moved onto it, about 10 CPU minutes) is still run whole.
9. The model's vref edges lay 3 or more codes outside the transistor lane's at tt and ss (CI run at 80cbad6, the
   row model_agreement, attempt 1 in docs/design-notes.md). Read bit by bit from that run's margin runs at tt
   (the transistor dq at each sampler's instant, its decision, against the model's sample of the same bit): at the
   high edge the failing bit was the model's own worst one (a 1 after a 1 after a run of 0s) with dq 43 mV above
   vref, which the model passed with 14 mV to spare (its threshold after a 1, vref + 29.4 mV, from a 58.9 mV tap);
   at the low edge the failing bits were 0s right after runs of 1s, 14 to 19 mV above vref, which the model's
   threshold after a 1 also passed. Two causes, each measured: (a) the sampler's input-referred tap grows with its
   input common mode, which is vref (its PMOS pair's gm falls as the common mode rises): at tt, DFE code 3,
   benches/sampler_dfe.sp with its vcode changed gave 23.6 mV at vref code 10, 58.9 at 28 and 91.1 at 41; the model
   held one tap at every vref. (b) benches/sampler_dfe.sp reads each threshold after a 1 on the measured sampler's
   first evaluation after the operating point; a first form of benches/model_taps.sp without a warm-up showed that
   evaluation about 20 mV low on sampler 1 at DFE code 4 (the others' thresholds smooth in the common mode). In steady
   state (benches/model_taps.sp, tt) the taps are 12.7, 33.3, 53.9, 75.9, 99.4, 116.7, 134.5, 150.9 mV for codes
   0..7 (sampler_dfe.sp: 4.7 .. 119.9), and at DFE code 4 the tap runs from 38.9 mV at vref code 4 to 189.4 mV at code
   52, the threshold's mid-point from +3.3 to +19.9 mV. Fix: the model's threshold carries cm_tap_scale and
   cm_offset_v per vref code, the fit takes its taps and those from model_taps.sp, and benches/sampler_dfe.sp leaves
   the fit. On the CI run's tt parameters with these three fields replaced, the model's passing vref codes at the
   trained delay (code 40, DFE code 3) went from 10..41 to 9..36, and the budget's DFE code from 3 to 2 (h1 53.9 mV
   against taps of 53.9 and 75.9 mV). Still seen then: at the low edge the transistor dq of a 0 after a run of 1s
   was 5 to 9 mV above the model's sample of the same bit (the 1s' own level agreed within 0.1 mV); see 11.
10. The threshold's mid-point: the model took cm_offset_v from DFE code 4 (9.6 mV above the threshold with the DFE
   off, at vref code 28) and the lane ran code 2 (3.7 mV): its thresholds sat about 6 mV high. dfe_mid_v now holds
   the mid-point per DFE code (about a tenth of the tap), scaled with the common mode like the tap; cm_offset_v
   holds the rest (within 0.7 mV of 0 from code 4 to 44 at tt, 1.7 mV at 52).
11. The 0 after a run of 1s, 5 to 9 mV high on transistors (9 above). A first guess, that the DRAM driver does not
   superpose (its rise and fall differ), was measured and dropped: a pair of 1s less two lone-1 pulses
   (benches/model_pulse.sp with a pair at 40.6 ns, at tt) is at most 2.9 mV, at the second 1's own crossing, and
   0.2 mV where a 0 after a run of 1s is sampled. The cause was the sampling instants: the lane's DQS stimulus
   started with one line high and one low, and the channel's skin-loss tail held the pads' duty cycle off 50 % for
   tens of ns (benches/model_strobe.sp, model_pulse.sp and strobe_delay.sp all start balanced, for that reason), so
   that in the lane ck0 and ck180 crossed 9 ps earlier and ck90 and ck270 9.5 ps later than the model's delays
   (24 ns runs of the lane's deck at tt, delay code 40, DQS pad crossing to clock pin; the falling edge of the 1
   before the 0 is about 0.8 mV a ps there). A deck with the whole receiver and its real clock loads (samplers,
   latches, demux12, dummies) at code 32 agreed with model_strobe.sp within 0.6 ps, so the clock loads were not the
   cause. Fix: the lane's DQS starts balanced (benches/lane.py balanced_start); the same run then put the four pins
   within 0.7 ps of the model's delays.
12. With the phases right (development lanes at 63306cb), the high edges fell where the model put them at tt, ss and
   ff (tt 40, ss 39, ff 40: the predicted code passed and the next failed), the low ones still about 2 codes inside
   (tt and ss: the model's 10 failed, 12 passed). Read bit by bit, the margin run's first copy of the "lower" pattern
   agreed with the model within 1 to 2 mV, and the later copies drifted up: the 1s after 1s from 327.5 to 334.9 mV
   (the model 327.2), the 0s after runs of 1s from 96 to 102 mV (the model 94.9): four copies of a pattern that is
   mostly 1s charge the channel's skin-effect tail, which outlasts the pulse's 17 UI (the model held none of it).
   Tried (8f39127) and taken out again (841c2e7): the far tail as its sum, high_v - low_v less every cursor in the
   span (15.9 mV at tt, 14.0 at ss, 22.4 at ff), charged by peak distortion like the other far cursors, and to
   capture's samples times the sequence's density of 1s. On those lanes' parameters the model's passing codes became
   13..40 at tt and 12..39 at ss (the transistors' 12..40 and 12..39) and the eye shrank by the tail (tt 184.9 to
   169.0 mV), but the logic bench's nominal training (its map from capture on PRBS7, which holds about half the
   tail) then lay up to 4 codes wider than the peak-distortion map at the low edge, beyond the case's tolerance of
   3. Fix (the far tail): the pulse's window taken to 240 UI (at tt the cursors from 16 UI on sum to 18.1 mV, 6.8 mV
   of it beyond 60 UI, 0.6 mV beyond 200 UI: a channel-only run of fixture/dq_link.sp with the odt cell to 420 ns),
   the pulse's baseline taken before the lone 1's launch at the clocks' phase (dq 10 ns earlier lies inside the pulse
   past 20 UI), and the rest beyond the window charged as its sum, extrapolated from the window's last 40 UI as an
   exponential, which the fit bounds to +-1 mV. The sum as "high_v - low_v less the window's cursors" (8f39127) was
   tried on the 240 UI pulse and not used: a lone 1's cursors add up to 0.1 mV less to 5.6 mV more than the DC swing
   depending on the instant in the UI (-1.9 mV at the pulse's peak), with the window long enough that only 0.45 mV
   of tail is left beyond it. That is not tail but the lone 1's superposition error (the driver's rising and
   falling edges differ, and the samplers' kickback differs while they decide 1s); charged as a lump it would have
   been -5.6 .. +0.1 mV, beyond the 1 mV that the fit takes. The fit records it (pulse_dc_error_min_mv,
   pulse_dc_error_max_mv) and fails beyond 3 % of the swing. The pulse run: benches/model_pulse.sp at tt through
   the fit's runner on the tree at 2bba058 (the extracted sampler's netlist of a signoff run on the same cells),
   2026-12-21, 900 CPU s (25.2 ns at 17 UI before); the far tail 0.443 .. 0.449 mV over the UI, the DC balance
   -5.65 .. +0.12 mV. On tt.json's other parameters (the model, at the trained codes vref 26, dly 40, DFE 2, trims 18)
   the eye becomes 161.67 mV (180.05 in tt.json), each sampler's width 0.8876 UI (0.9276 in tt.json; their common
   window 0.8785 UI) and the passing vref codes at the trained delay 14..43 (the transistors' 13..42 in the CI run
   at 6ff6c79; tt.json's 10..43).
   The logic bench's map is compared exactly with the model's map for the pattern it measures on (capture() on PRBS7,
   the bench's own decisions, as before) and, separately, with the worst-case map one-sided: every worst-case pass
   passes in it, and its delay run and each column's vref run hold the worst case's (rtl/bench/measure.py
   compare_to_worst_case, MAP_TOL None: no bound on how far PRBS7 reaches beyond; worst_case_excess records it). The
   two-sided tolerance of 3 codes had compared a PRBS7 map with a worst case that PRBS7 does not hold. Bench logic
   (`.venv/bin/python rtl/bench/run.py --params P`, P = tt.json with the 240 UI pulse above, 2026-12-21, 224 s a run):
   with the two-sided comparison (the tree at 0c8309c) nominal_training failed (column 16: vref run 15..38 against
   19..35, tolerance 3; 11 columns); with the one-sided one every case passed (trained vref 28, delay 40, trims 18;
   the map 1634 points, equal to the model's PRBS7 decisions, the worst case's 1321 inside it, the PRBS7 map 4 codes
   wider at each vref edge and 1 at each delay end).
13. The race table for the sampler with seven DFE units a side (cells/sampler.sch at 313683e: no steering pair, no
   td node; each unit's gate an OAI21 of its code bit and the feedback). benches/model_race.sp measured the tap as
   the deciding sampler's output net and the overdrive from vref (its threshold a few mV away: failure 1), at 5 to
   150 mV. Retired: the fit now runs benches/sampler_race.sp at its corner through the Runner (its own run) and
   takes dt_od{0p1,1,5,20,50}_ps, the time to the next sampler's enabled DFE gates at 50 % at 0.1 to 50 mV from the
   threshold in force (found at the timing runs' own step, each sign in its own runs: the bench's header, failures
   met), and tap_fall_ps, the gates' 90-10 % fall, as tap_rise_s. The regenerative law below 0.1 mV now takes its
   tau from 0.1 and 1 mV, where both signs agree within 0.5 ps (regen_tau1_ps, regen_tau0_ps); above 50 mV the
   50 mV value is held.
14. With no unit on before the deciding sampler resolves (both its outputs low), the DFE's mid-point shift
   (dfe_mid_v) is not there either: the model now scales it with f_n together with the signed half tap (it was
   applied whatever f_n; the two agree wherever the tap has settled, which is every pattern at the trained codes).
15. Code 0 is now the DFE off: its tap is a residual of -0.5 to -1 mV (benches/sampler_dfe.sp at 73 uV, tt / ss /
   ff), so "every tap positive" refused the new sampler's fit. The fit and the budget take code 0 within +-2 mV
   (model/budget.py TAP0_BOUND_V, justified there) and codes 1..7 positive and strictly rising.
16. The race's settled bound (_od_settled, the overdrive above which a tap is settled at a given slack) was found on
   a grid of 600 overdrives from 1 nV: a bound below 1 nV (a long slack) read as no late overdrive at all, and
   above it the bound was the next grid point (2 % steps). Fix: the law inverted analytically (on the table's
   segment that holds the limit, ln(od) linear in t50; below the table od_0 exp(-(limit - t50(od_0)) / tau)), and
   t50 has no floor of its own (it was held at 1 pV). At tt on tt.json with the 240 UI pulse (trained delay 40) the
   bound is 0.19 to 0.28 uV of overdrive (slack 584 to 593 ps, tau 24.1 ps): only decisions that close to their
   threshold leave the next tap late, so the race still costs nothing there.
17. The race table was measured at vref code 28 (the ladder code nearest the lane's input common mode) whatever vref
   the lane trained to (tt 26, ss 24, ff 27 in the CI run at 391ffd7); the sampler's decision time depends on its
   input common mode, which is vref. The training needs the model, and the model's race needs the table: to take
   the table at the trained vref without a loop, the fit now runs its other decks first, predicts the training's
   vref code from the memoryless model (which never reads the race table: section 6's centre rule on its margin map,
   at the budget's DFE code and the trims that calibration finds on the model; model/fit.py predict_trained_vref)
   and then runs benches/sampler_race.sp's fit form at that code (deck parameter vcode). The stage records that code
   (race_vref_code) beside the trained one (vref_code). On tt.json with the 240 UI pulse the prediction is 28 and
   the logic bench trained to 28; on tt.json as it stands 27 (trained 26 in the CI run). The race deck then runs
   after the others: the fit's wall time is the longest of the others plus the race deck. How much the table moves
   with vref: its fit form at tt on the extracted sampler (through the fit's runner, the netlist of a signoff run
   on the same cells, 2026-12-21, 433 CPU s) at vcode 26 read dt_od 402.2, 348.0, 310.8, 282.2, 268.2 ps and
   tap_fall 58.42 ps, against 404.8, 349.2, 312.0, 283.8, 269.4 and 58.53 at code 28 (bench model above): 1.2 to
   2.7 ps earlier two codes lower.
18. The 240 UI pulse read from the clocked circuit (benches/model_pulse.sp to 136.7 ns) carried about +1 uV a point
   from 15 UI to the window's end that is not the lone 1's: the samplers' clocks start at 1 ns, and their average
   kickback on dq settles into the channel's slow tail over tens of ns, so dq at the clocks' phase still rose after
   the baseline was taken (dq's mean over a clock period -8.8, -3.5, -2.2, -1.5, -1.3 uV from 2.6 to 12.6 ns; the
   same circuit with DQ held low to 70 ns, read as the pulse is read, +0.4 to +1.0 uV on average from 15 UI on, tt).
   Summed over 225 cursors it is about 0.2 mV of the tail (the far tail beyond the window 0.443..0.449 mV at tt with
   it, 0.322..0.328 without). Fix (with the cost below): the pulse from 15 UI on comes from a deck without clocks
   (benches/model_pulse_far.sp), whose baseline is settled.

## Figures

Bench `model` at tt with the far tail, the common-window eye width and the race table at the predicted vref
(`signoff sim signoff/igmara.toml model --corner tt --out build/signoff/h6_model_tt`, the tree at f4696b6,
2026-12-21; the model fitted on the extracted sampler, the other cells schematics; about 21 minutes of wall time on
a shared machine, fit_cpu_s 2386, of which the pulse deck about 900 s): eye_height_mv 163.01 (race-aware and
memoryless alike; 180.05 in model/params/tt.json, before the far tail), eye_width_ui 0.8792 (the four samplers'
common window; each sampler's own 0.8883 UI), margin_ui_1e12 0.7385, margin_mv_1e12 160.47, vmargin_mv 151.30
(vref codes 14..43 at the trained delay), trained codes vref 28 / dly 40 / DFE 2 / trims 18 x 4, race_vref_code 28
(the race table's vref: the prediction equals the trained code), far tail 0.443 .. 0.449 mV over the UI, DC balance
of the pulse -5.65 .. +0.12 mV, dfe_h1_mv 50.61. Not run at ss and ff: the far tail there is not known (at 17 UI it
was 14.0 and 22.4 mV against tt's 15.9: if ff's tail beyond 240 UI scales alike, about 0.6 mV, within the fit's
1 mV, but that is an estimate). Bench logic on that run's parameters (`.venv/bin/python rtl/bench/run.py --params
build/signoff/h6_model_tt/spec/model/tt/model_stage/model_params_tt.json`, 195 s): 26 cases, no failure; the
nominal training's map 1634 points, equal to the model's PRBS7 decisions, the worst case's 1321 inside it, 4 codes
wider at each vref edge and 1 at each delay end.

The model bench at tt on the sampler with seven DFE units a side (cells/sampler.sch at 313683e, the fit's decks as
committed at dfcbd15), `make model-params` (signoff sim signoff/igmara.toml model --corner tt; every fit run
simulated, none reused): eye_height_mv 187.43, eye_width_ui 0.9316, race-aware and memoryless alike;
margin_mv_1e12 184.89, margin_ui_1e12 0.7909 (estimates; noise 180.9 uV rms from a gain of -4.36 and 26.4 fF, jitter
5 ps assumed); predicted vertical margin at the trained delay 161.74 mV (vref codes 10..41); trained vref / delay /
DFE code 25 / 40 / 3, trims 17 x 4; h1 at the budget's instant 50.67 mV; the fit's taps -0.47, 20.16, 39.84, 59.53,
79.22, 98.91, 118.12, 137.34 mV for codes 0..7 (mid-points 0.8 to 6.9 mV), the race table 341.3 / 295.7 / 264.3 /
240.6 / 229.2 ps at 0.1 / 1 / 5 / 20 / 50 mV (the same figures as the bench sampler_race's own tt run: the same
deck, the same corner), tap_rise_s 36.5 ps. fit_cpu_s 1821 (the nine-deck fit with benches/sampler_race.sp, about
750 CPU s of it, against 1371 at tt in the CI run at 80cbad6 with benches/model_race.sp, 22 s); the make target
1910 CPU s and 13.8 minutes of wall time, three ngspice runs at once, on this machine shared with other runs. The
race costs nothing at tt: the next sampler's instant comes about 1 UI + aperture (573 ps) after the deciding clock
edge, and t50 reaches 573 - 0.625 tap_rise_s = 550 ps only below an overdrive of about 3 nV (the log law from
0.1 mV with tau 19.8 ps), which no pattern has at the trained codes.

The signed model bench at tt, ss and ff, in the clean-clone CI run at commit 80cbad6 (2026-12-19; the widened
ladder, the NOR-gated sampler, the cheaper fit): eye height 185.9 / 166.2 / 184.9 mV, width 0.933 / 0.930 / 0.930
UI, race-aware and memoryless alike; trained vref / delay / DFE code 25 / 40 / 3, 24 / 23 / 4, 26 / 45 / 3; the
fit's ngspice runs 1371 / 1283 / 1393 CPU s (docs/datasheet.md, "The model", has the whole table). The table below
is the earlier development path, kept for the record.

All from the model stage's development path (model/stage.py `_stage(dev=True)`, as `python -m model.stage` runs it)
on the header and cells netlist of a signoff run at each corner, tt at commit 090aa82 (the strobe bench with its
per-pin figures merged), ss and ff at 79a3e7f (the hand-drawn odt and demux12 merged as well; the model's code the
same): every deck of the fit ran at the corner; the one departure from the signed path is vref per
code, read from benches/vref_ladder.sp's older "code N vref_mv" lines (its ladder before the range was widened: 44 mV
at code 0, 4 mV steps), because that bench does not print vref_c{code}_mv yet. The codes are those that the logic
trained on the model (benches/logic/train.py). The signed model bench did not finish (see Not done).

| figure | tt | ss | ff |
|---|---|---|---|
| trained codes vref / dly / DFE / trims | 30 / 45 / 2 / 17 x 4 | 28 / 11 / 3 / 17 x 4 | 30 / 44 / 2 / 17 x 4 |
| eye_height_mv (race-aware) | 184.6 | 177.3 | 189.1 |
| eye_width_ui (race-aware) | 0.928 | 0.928 | 0.924 |
| eye_height_ideal_mv, eye_width_ideal_ui (memoryless) | 184.6, 0.928 | 177.3, 0.928 | 189.1, 0.924 |
| margin_mv_1e12 (estimate) | 180.7 | 172.5 | 185.3 |
| margin_ui_1e12 (estimate) | 0.788 | 0.787 | 0.784 |
| predicted vertical margin at the trained delay (codes, mV) | 7..52, 180 | 5..51, 174.8 | 9..53, 184.8 |
| noise_vrms estimate, uV (gain, C_int) | 279 (3.33, 19.1 fF) | 345 (3.05, 18.3 fF, 95 C) | 276 (3.09, 20.8 fF, 0 C) |
| aperture_ps | 83.2 | 94.5 | 68.8 |
| race t50 at 5 / 20 / 150 mV, ps; tap rise, ps | 258.6 / 231.9 / 215.4; 72.6 | 317.1 / 282.2 / 260.0; 87.7 | 209.2 / 189.4 / 175.8; 64.9 |
| DFE taps code 0..7, mV | 4.4, 23.6, 43.1, 64.3, 83.2, 101.1, 115.4, 130.8 | 0.6, 15.4, 31.1, 49.1, 63.6, 79.1, 91.4, 104.9 | 4.2, 24.9, 45.7, 69.3, 89.1, 109.7, 126.3, 144.4 |
| h1 at the budget's instant, mV | 50.7 | 49.4 | 49.1 |
| pulse peak, mV; DC swing, mV | 255.4; 346.3 | 229.3; 315.7 | 274.3; 376.6 |
| stage: CPU s of its child processes (wall s, 3 ngspice runs at once) | 1048 (797) | 1272 (1334) | 946 (666), sampler_dfe's run not counted (reused from an interrupted attempt) |

Race-aware against memoryless: equal at every corner run. The direct tap settles long before the next sampler's
instant: the next sampler's sampling instant comes 1 UI + aperture (about 580 ps at tt) after the deciding clock
edge, and the tap reaches 50 % 216..259 ps after it for 150..5 mV of overdrive at tt (260..317 ps at ss, where the
instant comes 595 ps after); by the regenerative law (tau 18 ps at tt, 23 ps at ss from the table's first two
points) the tap would come late (f < 1) only for overdrives under about 1 nV at tt and 0.3 uV at ss, which no
pattern has at the trained codes (the smallest overdrive of a previous bit there is about half the eye). The
model charges the race pattern by pattern; at 2 Gb/s on this sampler it costs nothing. (tests/test_model.py shows it
costing what it should when the tap is late: 30 mV of a 60 mV h1 at f = 0.5.)

Fit cost: the aim was 3 CPU minutes a corner; the tt run took 1048 CPU s in its child processes (the fit's ngspice
runs and the logic's training, about 70 s of Icarus), 797 s wall with three ngspice runs at once on a machine at a
load average of 9..10. By deck at tt, from runs of each deck alone through the same Runner: benches/model_trim.sp
148 s, benches/sampler_dfe.sp 140 s (its signoff run), benches/model_pulse.sp 62 s, benches/model_race.sp 22 s,
benches/model_aperture.sp 16 s, benches/model_levels.sp 1 s; benches/strobe_delay.sp about 590 s by difference. The
two benches that the fit takes from other blocks (strobe_delay, sampler_dfe) are about 70 % of it. The fit now records
each run's CPU seconds (the Runner's cpu) as fit_cpu_s, printed by the model bench.

Planted fault circuit_model_odt_legs (now odt_leg_count, tests/faults/odt_leg_count.patch, held on odt_resistance
since the fit simulates the extracted sampler; see the end of this paragraph): the ODT's leg vector R[60:1] for
R[6:1]. In a development run at tt (benches/model_levels.sp and benches/model_pulse.sp rerun on a netlist with the same
sixty legs, the other decks' outputs of the tt run above, the logic trained on the model): pad high level 114.9 mV,
DFE code 0 (h1 6.5 mV), trained vref 4 / dly 45, eye_height_mv 52.8 (limit 60), eye_width_ui 0.882. At ss, the same
two decks rerun and the eye taken at the model's own centre (model/stage.py model_centre_codes, not the logic's
training): pad high 105.9 mV, eye_height_mv 54.8. Not run under signoff (the model bench does not run end to end
there yet). Later it was held on eye_height under signoff (caught, CI at cfdd77c). Once the fit simulated the
extracted sampler (about 2,100 CPU s a corner), holding it on eye_height cost three more fits in every CI run, and a
CI at f30d4e0 did not end within its time. The fault is now odt_leg_count, held on bench odt's resistance at tt:
10.478 ohm on the slipped netlist (signoff sim on a patched copy), the row's 54 to 66 ohm.

Plots (from model/params/tt.json, the development path above, and the stage's record of that run):
docs/plots/bathtub_tt.png (docs/plots/plot_bathtub.py) and docs/plots/margin_map_tt.png
(docs/plots/plot_margin_map.py); their vref axis is the older ladder's.

## Not done

- model/params/tt.json was regenerated once more at ca905bb (no store of kept runs: the same parameters and
  figures, fit_cpu_s 1672 on a loaded machine, no fit_reused_runs field). Before that, it was regenerated by
  `make model-params` at be809c4 (the fit on the extracted sampler,
  the taps deck's narrower windows, the race deck's fit form; every run simulated, fit_cpu_s 1238, fit_reused_runs
  0; eye height 179.7 mV, trained vref 26 / delay 40 / DFE 2 at tt). On it the logic bench passes all 26 cases
  (signoff sim signoff/igmara.toml logic, 2026-12-20). The item below is of the file before.
- model/params/tt.json was regenerated by `make model-params` at dfcbd15 (the schema is unchanged; the file before
  held the sampler of the earlier DFE cut, whose code-0 tap of 12.66 mV the budget now refuses). On it the logic
  bench (signoff sim signoff/igmara.toml logic, tt) fails one case of 26: nominal_training, "map columns [60] differ
  from the model's PRBS7 decisions (exact)". The logic passes one point, vref 26 at delay code 60, where the bench's
  exact reference (benches/logic/dram.py reference_pass) counts 1024 errors in 2032 bits: at code 60 the samplers'
  instants sit at 511..517 ps, on the bit boundary where the model's bit association moves by one bit (code 61:
  27..31 ps), and there the model's decisions follow the next bit, the DFE fed with them (half of PRBS7's bits
  differ from their successor: 1024). A one-bit-shifted PRBS7 passes the logic's check and fails the reference's
  bit-exact one. Not changed here (benches/logic is not the model's); the case's reference or the map's edge column
  needs a decision.
- The fit's run of benches/sampler_race.sp was the largest part of the fit (about 750 CPU s a corner on the
  schematic, 835 to 960 s on the extraction); its fit form (racefit = 1, the table's trim end alone, predicted
  bisection windows, the ladder as its Thevenin network) costs 349 CPU s at ss and 408 s at tt on the extraction
  (the deck's header).

- (Superseded: the items below were written before the fit's cheaper decks and the CI run that the README names.)
  The signed model bench did not finish: `make model-params` (signoff sim signoff/igmara.toml model --corner tt, at
  commit 96cd1b0, with benches/vref_ladder.sp printing vref_c{code}_mv) ran every deck of the fit (25 minutes wall,
  benches/vref_ladder.sp alone about 22 CPU minutes) and then stopped, as it must, with "benches/vref_ladder.sp
  printed no vref_c26_mv": in its log the line reads "vref_c26_mvNote: vcb2: dc value used for op instead of
  transient time=0 value.", an ngspice note on the operating point cutting the figure's line in two (the older
  "code N vref_mv" lines were cut at the same code), so one figure of 64 was not readable. model/params/tt.json therefore still comes from the development path (its generated_by says so) and is
  to be regenerated by `make model-params` once benches/vref_ladder.sp prints every vref_c{code}_mv whole.
- The fault circuit_model_odt_legs was not run under signoff (for the same reason); its effect was shown on the
  development path, with the logic's training at tt and at the model's own centre at ss.
- The fit's cost (about 17 CPU minutes a corner before benches/vref_ladder.sp's settling transient, about 40 with it)
  is far over the 3 minutes aimed at; most of it is benches/vref_ladder.sp, benches/strobe_delay.sp and
  benches/sampler_dfe.sp, run as they are.
- No mismatch in the model's samplers (offset_v = 0), as in the lane; the logic bench injects its own offsets.

- The 2 x 7.03 sigma margins are estimates: noise from a kT/C estimate, jitter an assumption; no noise or jitter was
  simulated (ngspice's devices are silent in transient).
- The skin-effect tail of the pulse beyond its 240 UI window is in the model only as its sum (the DC swing less the
  window's cursors, at most 1 mV: the fit fails beyond it).
- The kickback of the samplers on vref (through the ladder's output resistance), which depends on the previous
  decisions, is not in the model; the clocks' periodic kickback on dq is taken out of the pulse.

## The fit on the extracted sampler at ss and ff; benches/model_taps.sp's windows

Runs (a fresh clone at e9d8b7e, no run kept before, fit_reused_runs 0; user + system CPU s from the Runner's rusage,
three ngspice runs at once on a machine at a load of 8 to 12):

- ss, `signoff sim signoff/igmara.toml model --corner ss -j 3 --out build/signoff/model_ss`, every deck as at
  e9d8b7e: the fit and the stage ran to the end (17.9 minutes wall). model_trim's codes 15 and 31 stayed inside their
  +-6 mV windows (trim_c15_mv -23.43, trim_c31_mv 20.99; a09eaef). The fit's runs: race 954.8, taps 827.8, trim 229.4,
  strobe 190.9, pulse 126.9, aperture 45.1, vref 11.5, levels 0.5; fit_cpu_s 2386.8.
- ff, the same command at ff (`--out build/signoff/model_ff`), with benches/model_taps.sp of b9c65f3 (below) and the
  other decks as at e9d8b7e: the fit and the stage ran to the end (20.6 minutes wall); trim_c15_mv -23.71,
  trim_c31_mv 19.06. The fit's runs: race 960.0, taps 692.0 (25 transients, no wide fallback), trim 271.7, strobe
  257.0, pulse 159.7, aperture 30.6, vref 6.4, levels 0.45; fit_cpu_s 2377.9. The e9d8b7e form of model_taps was not
  run at ff.
- ss again with benches/model_taps.sp of b9c65f3 (`--out build/signoff/model_ss_newtaps`): the other seven runs
  reused from the first ss run (fit_reused_runs 7), the taps simulated (500.9 CPU s; its figures the same as those of
  signoff sim model_taps at ss with that deck).

| figure (extracted sampler, bench model) | ss (e9d8b7e) | ss (taps of b9c65f3) | ff (taps of b9c65f3) |
|---|---|---|---|
| eye_height_mv | 165.57 | 165.38 | 173.66 |
| eye_width_ui | 0.92897 | 0.92891 | 0.92373 |
| margin_mv_1e12 (estimate) | 162.38 | 162.20 | 171.17 |
| margin_ui_1e12 (estimate) | 0.78827 | 0.78822 | 0.78304 |
| vmargin_mv at the trained delay (vref codes) | 143.74 (10..39) | 143.74 (10..39) | 169.83 (12..43) |
| trained vref / dly / DFE code / trims | 24 / 22 / 3 / 18 x 4 | 24 / 22 / 3 / 18 x 4 | 27 / 45 / 2 / 18 x 4 |
| dfe_h1_mv; noise_uv_rms (estimate) | 49.16; 226.6 | 49.16; 226.6 | 55.71; 177.0 |
| fit_cpu_s (runs simulated) | 2386.8 (8) | 500.9 (1, taps) | 2377.9 (8) |
| the bench's wall time (user CPU s of signoff sim) | 17.9 min (2457) | 9.6 min (568) | 20.6 min (2445) |

No failure was met at either corner, so nothing in fit.py or the decks was changed for the fit.

benches/model_taps.sp (b9c65f3) bisects each threshold over a narrower window about a predicted centre (the deck's
header has the predictions): a window of 2^n brackets that starts on the wide window's grid (-120 mV + a multiple of
0.47 mV), so that its n steps end on the bracket of the 9-step bisection over +-120 mV; a bracket left at an end of
its window is bisected again over the wide window. 25 transients in place of 36 (7 + 6 + 6 + 6; none fell back at tt,
ss or ff). Cost, user + system CPU s: tt 595 against 867 (signoff sim signoff/igmara.toml model_taps --corner tt -j 1,
the new and the e9d8b7e deck, /usr/bin/time -v), ss 594 (the same command at ss) and 501 (its run in the fit, ss again
above) against 828 (the e9d8b7e deck's run in the first ss fit), ff 692 (the fit's run; the machine at a load of 11 to
12). On the model's figures at ss the new deck's taps moved the eye height by -0.19 mV (165.38 against 165.57) and the
width by -0.00006 UI; the codes and the vertical margin are the same. The aim of about 400 CPU s at ss was not
reached: a threshold with no prediction needs the wide window's 9 steps, and the predictions' errors (up to 10.5 mV in
set 2 at ff, where the window's edge was 4.45 mV away) leave 6 steps as the fewest that hold at the three corners; 400 s
would need about 17 transients. Set 2's centres sit low at every corner (its thresholds after a 0 3.0 to 10.5 mV
above them at tt, ss and ff: the mid-point's rise from DFE code 3 to 4, 3.3 to 6 mV, is not in the prediction); a
centre raised by about 4 mV would keep the window's edge further away. Not changed here: it changes the second trials'
paths, and so their figures (above), again.

Design failure met (16.): the thresholds of model_taps are not a function of the trial level alone. Compared figure by
figure (old and new deck, same inputs, tt and ss), the 16 vrefs and the 16 thresholds that each sampler meets first in
a transient were the same; of the 16 second trials (each 2 ns after the same sampler's first trial), 10 differed at tt
by 1 to 3 brackets (0.47 to 1.41 mV) and 12 at ss by 1 to 7 (up to 3.28 mV): tt v28_d2_th0 -21.80 / -22.73 (old / new,
mV), v28_d4_th1 42.89 / 44.30, v28_d6_th0 -56.48 / -57.42, v8_d4_th0 -27.89 / -26.48, v12_d4_th0 -32.11 / -30.70,
v20_d4_th1 35.86 / 35.39, v36_d4_th1 50.86 / 49.92, v40_d4_th0 -46.64 / -47.11, v44_d4_th0 -50.39 / -50.86, v52_d4_th1
64.92 / 65.86; ss v28_d1_th0 -8.20 / -9.61, v28_d2_th0 -21.80 / -19.92, v28_d5_th0 -44.30 / -41.48, v28_d6_th0 -53.20
/ -50.86, v28_d7_th1 67.27 / 70.55, v4_d4_th1 22.27 / 25.55, v8_d4_th0 -25.08 / -26.48, v12_d4_th0 -27.42 / -29.77,
v20_d4_th1 30.23 / 29.77, v36_d4_th1 44.30 / 43.83, v40_d4_th0 -41.02 / -41.48, v44_d4_th0 -47.11 / -46.17. Cause: a
sampler's threshold moves with its own previous decision. Reconstructing each bisection's probes and decisions from
its final bracket (the first trials' decisions follow from their figures), the second trials' decisions are not
monotone in the level alone: at ss, tp_v4_d4_th1 decided 0 at 25.31 mV after its own 1 and 1 at 22.50 mV after its own
0; at tt, tp_v28_d4_th1 decided 0 at 44.06 mV after its own 1 and 1 at 43.12 after its own 0. Taken as two thresholds,
one after the sampler's own 1 and one after its own 0, the decisions of both forms agree with such a pair in all 16
second trials at tt and in 14 at ss; wherever the bounds order the pair (9 at tt, 9 at ss) the threshold after the
sampler's own 1 is the higher, and the largest gap that they prove is 0.94 mV at tt and 2.81 mV at ss (tp_v4_d4_th1).
Two at ss (v28_d5_th0, v28_d7_th1) fit no such pair: more of the history than the own previous decision enters there.
The second trial follows the first trial's decision, and that decision follows the bisection's path, so both forms of
the deck carry the memory in those 16 figures (up to about 1.4 mV at tt and 3.3 mV at ss); the first trials follow a
forced decision of their own and are the same in both forms. The mechanism (the srlatch's held state on outp/outn,
charge left on the integrating nodes, the next sampler's DFE gates) was not isolated. Not fixed here: a form of the
pattern in which every trial follows a forced decision of its own sampler (a longer transient), and a choice of which
own previous decision the model's thresholds stand for (the model has no term for it: in the lane it is the bit four
UI earlier).
## The threshold decks as slow ramps (tried on model_trim, not taken); model_trim's reference

Tried: each threshold of benches/model_taps.sp and benches/model_trim.sp from one transient with a slow ramp on
dq (the decision flips where the ramp crosses the threshold) in place of a bisection of runs, several codes side by
side, to cut the fit's cost. Runs: layout and cells of cc64212, extracted sampler, tt, 2026-12-20, the machine
shared with other runs (load 6 to 9); CPU is user + system.

Why a ramp is not cheaper here. A clocked sampler decides once a clock period (2 ns), so a ramp that resolves its
step d over a window W passes W / d evaluations, where a bisection takes log2(W / d). Each ramp evaluation is
cheaper than a bisection step (no operating point, no warm-up, no discarded cycle), but by less than two:
- model_trim (one sampler, 5 ps largest step): a bisection step (an operating point and a 3.3 ns transient whose
  first cycle is not used) 2.85 CPU s (262.5 s for its 92 steps: `signoff sim signoff/igmara.toml model_trim
  --corner tt -j 1`, /usr/bin/time); a ramp evaluation (one clock period of one long transient) 2.0 CPU s (123 s for
  61, the ramp runs below).
- model_taps (the four samplers' array, 20 ps largest step): 2.3 CPU s a simulated ns (641 s for 25 transients of
  11.15 ns, the same command for model_taps). A trial needs the previous sampler's interval forced to a 1 or a 0, so
  at most every other interval is a trial: 1 ns of array a trial, against 11.15 / 8 = 1.4 ns in the bisection's
  transients (eight trials each).
At the decks' resolutions (model_taps 0.47 mV, model_trim 0.05 to 0.09 mV) over the bisections' own windows
(model_taps 30 to 60 mV about its predictions; model_trim +-3 to +-45 mV), model_taps as ramps is 64 to 128 trials a
threshold, 32 thresholds, about 2.6 us of array or 5,900 CPU s (against 641), and at a coarser 1 mV over +-10 mV
windows still about 640 trials, 1,500 CPU s; model_trim at 0.1 mV over +-3 mV windows at every code is 720
evaluations, about 1,400 CPU s (against 262). A ramp costs less than the bisection only when its window is under
about ten of its steps (a prediction within +-2 to +-5 mV), which neither deck's first codes have. Neither deck was
rewritten, and sampler_dfe (two bisections of 12 and 9 steps over +-150 mV and one of 7) was left as it is for the
same reason.

The ramp runs (scratch decks, not kept: benches/model_trim.sp's circuit as signoff wrote it for the tt run above,
dq a staircase of one level a clock period, moved in the middle of each reset half, each decision read on outp
0.7 ns after its clock edge as the deck reads it; 5 ps largest step):
- code 1 (trim0 high), 61 levels from -6.6 to -0.6 mV in 0.1 mV: 0 up to -6.3 mV, then 1, 0, 1, 0 from -6.2 to
  -5.9 mV (a sampler's own previous decision moves its threshold: higher after its own 1), 1 from -5.8 mV; 123 CPU s.
  The bisection: -3.63 mV.
- code 16 (s = 0), 30 levels from -6.0 mV in 0.2 mV: 1 at -5.0, 0 at -4.8, 1 from -4.6 mV; 57 CPU s. The bisection:
  -2.15 mV.
- code 15 (s = -15), 40 levels from -27.0 mV in 0.2 mV: 1 at -26.2, 0 at -26.0, 1 from -25.8 mV; 51 CPU s. The
  bisection: -22.44 mV.

Design failure met (17.): model_trim's thresholds ride on its own reference's kickback. In those runs v(vref), read
100 ps after each ideal clock edge (before the edge reaches the sampler), was 0.18 mV below the reference's source
at the first evaluation, 0.87 mV at the second (the one that the bisection reads), and then fell with the network's
5.4 ns time constant (3 kohm, 1.8 pF) to 4.78 mV below from the 15th evaluation on (codes 16 and 15; the code 1
run did not read it).
Alone on its reference, the sampler kicks it at every clock edge (its input pair's gate charge moves as its tail and
integrating nodes swing) and nothing cancels the kick, so the reference settles to a periodic state about 4.8 mV
low before each evaluation. The deck's note took the second cycle as settled (it measured the first cycle 1.0 mV
higher at s = 0 and 2.6 mV at s = -15); it is not: the ramps, whose flips came at their 5th to 9th evaluations
(vref 3.5 to 4.3 mV low where it was read), put the thresholds 2.4 to 3.8 mV below the bisection's, and the bits' weights moved too
(code 1 less code 16 about -1.1 mV against -1.47; code 15 less code 16 about -21.2 against -20.29 mV). In the
receiver the four samplers share the ladder's output and kick it with opposite signs at each edge (sampler k starts
to evaluate as sampler k+2 resets): with the fixture's network shared by four samplers (sampler_dfe's netlist, a
scratch 4 ns transient at tt) vref stayed within -0.45 .. +0.70 mV of its operating point. So neither the bisection's second
cycle nor a ramp's steady state on this reference is the receiver's state, and a ramp on it moves the thresholds
further from it. The reference is also stale: 3 kohm and 1.8 pF stood for the ladder before it was widened; its
output is now about 5.1 kohm and 7.27 pF at code 28 (fixture/sampler_array.sp, sa_vref). Fix: not made here (it
moves trim_shift_v and with it the model's thresholds); the candidates are the trim measured on four samplers that
share one reference as in the receiver, each at its own trim code, with their DFE inputs low as now (the fixture's
array), or the one sampler on a stiff reference, either checked against the lane.
The same holds in part for model_taps, which gives each sampler its own copy of the network (each its own vref
code), so that no kick is cancelled there either (7.3 pF, 37 ns to settle at code 28). A scratch run of its netlist
with the include as signoff wrote it at tt (set 1: vref code 28 on all four, DFE codes 0..3), dq alternating vref
+- 150 mV from interval to interval (samplers 0 and 2 high, 1 and 3 low) for one 80 ns transient (143 CPU s), read
each reference 100 ps after its sampler's ideal clock edge: samplers 0 and 1 at +0.2 .. -0.1 mV from the operating
point over the bisection's trials (3.4 to 10.4 ns), samplers 2 and 3 at -2.2 .. -2.0 mV (their clocks, ph180 and
ph270, start high: they are evaluating at the operating point), all four drifting towards about -1.2 mV (-0.97 /
-1.04 / -1.33 / -1.39 mV at 77 ns). In the receiver's shared reference the ripple is within -0.45 .. +0.70 mV
(above). So the deck's thresholds on samplers 2 and 3 likely sit about 2 mV low against those on samplers 0 and 1
(a reference that low makes the threshold read against the operating point's vref as much lower); the thresholds
themselves were not rerun to show it. Fix: not made here; a reference shared by the four samplers, as in the
receiver, at one vref code a set (sets 1 and 2 already have all four at code 28), or references that start in the
state they settle to.

## The fit with the shared array (fixture/sampler_array.sp)

`signoff sim signoff/igmara.toml model --corner tt -j 2 --out build/signoff/model_tt` at 11bd888 (benches/model_taps.sp
and benches/sampler_race.sp taking the samplers' array from fixture/sampler_array.sp; held to two cores with taskset,
the fit's three runs at once sharing them; 2026-12-20, the machine at a load of 4 to 10; extracted sampler): the fit
and the stage ran to the end in 26.9 minutes, 1469 CPU s (user + system, /usr/bin/time), fit_cpu_s 1392.7 (1672.4 in
model/params/tt.json's run at ca905bb, the same decks but model_taps' references, on a more loaded machine).
Against model/params/tt.json: every parameter the same but cm_tap_scale (within 0.0114) and cm_offset_v (within
0.41 mV), both at vref codes 0 to 4 (model_taps' tp_v4_d4_th1_mv 25.55 against 24.61 mV, a second trial:
benches/model_taps.sp's header); the figures the same to the last digit: eye_height_mv 179.713, eye_width_ui
0.927578, margin_mv_1e12 177.169, margin_ui_1e12 0.786888, vmargin_mv 172.174 (vref codes 10..43), dfe_h1_mv
50.5546, noise_uv_rms 180.969, trained vref / delay / DFE 26 / 40 / 2, trims 18 x 4. The fit's runs of
sampler_race's fit form, model_trim, model_strobe, model_pulse, model_aperture, model_levels and model_vref printed
every figure as in tt.json's run; model_taps' 48 figures were those of its own run at tt with the include
(benches/model_taps.sp's header). model/params/tt.json was not regenerated (its cm fields differ from this fit's
by the amounts above; the logic bench was not rerun). Not run: the model bench at ss and ff, bench lane.

## The fit's cost: the pulse in two decks, model_trim's steps, each run's CPU on its progress line

Why: the fit runs six times in every CI (benches `model` and `lane`, each its own runs, at tt, ss and ff), about
2,100 to 2,270 CPU s a time at tt (make model-params at a6dd095: fit_cpu_s 2,096), and the clean-clone CI at
65ebc31 had not ended after two hours on 8 cores. The pulse deck (benches/model_pulse.sp to 136.7 ns, 17,548 time
points at its 10 ps largest step) was about 900 CPU s of it.

The split. The clocked samplers' load and kickback shape the pulse's main part; its slow far tail is the channel's.
benches/model_pulse.sp (the near deck, the circuit as before) now ends at 26.7 ns (20 UI after the latest DQS
crossing that the fit takes, model/fit.py pulse_near_t_end), and benches/model_pulse_far.sp (the DQ link, the DQ
pad's odt cell and its 25 fF route; no samplers, no DQS links; the same stimulus; 50 ps largest step) runs to
136.7 ns. model/fit.py pulse_from_runs takes the near record (less its baseline at the clocks' phase) to 15 UI after
the DQS crossing (PULSE_SPLIT_UI) and the far record (less its own baseline) from there, on the same time axis, and
fails when the two differ by more than 0.1 mV (PULSE_STITCH_TOL_V) anywhere from 15 to 20 UI (PULSE_OVERLAP_UI), or
when a record is missing or ends short.

Runs that chose it (2026-12-21, the tree at b8d0f43 plus these decks, through the fit's runner, lane/runner.py, on the
header and cells netlists of the clean-clone CI at 65ebc31: the extracted sampler, the other cells schematics;
compared with that CI's own 136.7 ns pulse records at tt, ss and ff, whose circuit is the near deck's; scratch
decks in a work folder, not kept):

| far deck variant (to 136.7 ns), tt | CPU s | largest difference from the 136.7 ns record |
|---|---|---|
| DQ link, odt, route; 50 ps largest step (taken) | 1.7 | 7.54 mV before 4 UI, 78 uV from 4 UI on, 7.9 uV from 15 to 20 UI, 19 uV from 15 UI on |
| the same with the four samplers on their vref ladder (code 28), clocks static (clk low, clkb high), 50 ps | 73.4 | within 0.11 uV of the taken deck from 15 UI on |
| the taken deck at 10 ps / 2 ps largest step | 5.5 / 21.0 | 50 ps against 2 ps: 1.2 uV from 15 UI on (10 ps: 0.3 uV) |
| the taken deck at 200 ps | 3.7 | unstable (volts of error past 30 UI: the channel's lossless T line holds 100 ps) |

At ss and ff the taken far deck was within 6.0 and 32.6 uV of the 136.7 ns record from 15 to 20 UI (78.7 and 88.4 uV
from 4 UI on). The records differ by about 1 uV on average from 15 UI to the window's end, the old record above:
failure 18 (its baseline drift; a run of the near circuit with DQ held low to 70 ns, 392 CPU s, read +0.4 to
+1.0 uV on average from 15 UI on).

The stitched pulse against the 136.7 ns one (the same runs; the near deck 163 / 141 / 178 CPU s at tt / ss / ff,
three at once, the far deck 1.5 / 1.3 / 1.6 s), and the model's figures on that CI's parameters of each corner with
the pulse replaced (model/stage.py stage_figures at the CI's trained codes; the budget's DFE code, the predicted
race vref and the model's own centre codes recomputed, all unchanged):

| | tt | ss | ff |
|---|---|---|---|
| stitch mismatch over 15..20 UI, uV | 7.9 | 6.0 | 32.6 |
| largest cursor difference over the window, uV (mean, uV) | 19.0 (-1.0) | 6.0 (-0.8) | 33.8 (-0.5) |
| far tail beyond 240 UI, mV: old, new | 0.443..0.449, 0.322..0.328 | 0.306..0.311, 0.230..0.234 | 0.489..0.497, 0.437..0.444 |
| the cursors beyond 15 UI (mean over the instants), mV: old, new | 18.85, 18.61 | 14.10, 13.89 | 24.20, 24.07 |
| eye_height_mv at the CI's trained codes: old, new | 174.78, 175.16 | 158.02, 158.38 | 172.93, 172.90 |
| eye_width_ui: old, new | 0.8789, 0.8794 | 0.8833, 0.8839 | 0.8609, 0.8610 |
| vref codes passing at the trained delay: old, new | 12..44, 12..44 | 11..40, 11..40 | 14..44, 14..44 |
| DFE code, predicted race vref, the model's centre (vref / dly): old = new | 2, 28, 28 / 40 | 3, 25, 25 / 23 | 2, 29, 29 / 46 |

At the model's own centre (not the trained codes) tt's low vref edge moved from 14 to 13 (eye height 163.01 to
163.78 mV at vref 28, delay 40): an edge that the 0.2 mV of drift had held one code inside. The tolerance taken:
every trained code, DFE code and predicted race vref the same, the passing vref codes at the trained delay the same,
the eye height within 0.5 mV (a tenth of a vref code) and its width within 0.001 UI at the trained codes; all three
corners are inside it.

model_trim's steps (benches/model_trim.sp's header): 9 / 5 / 6 bisection steps (final brackets 0.18 / 0.19 / 0.19 mV
at s = 0, the other codes, codes 15 and 31) in place of 10 / 7 / 8 (0.09 / 0.047 / 0.047 mV); a vref code is about
5 mV, a trim code about 1.5 mV. At tt (the same runner and netlists) the twelve figures moved by at most 0.073 mV,
the composed trim_shift_v by at most 0.17 mV (code 14), dfe_mid_v and cm_offset_v by at most 0.044 mV; the model's
eye height, width, margins and trained codes on the CI's tt parameters with those fields replaced did not move
(174.78 mV, 0.8789 UI, 12..44); 218.5 against 261.1 CPU s (the two decks side by side). Not changed, and why:
benches/model_taps.sp bisects to 0.47 mV (about a tenth of a vref code; one step less would make it 0.94 mV on every
threshold, 1.3 mV on a tap) and benches/sampler_race.sp's fit form refines its threshold to 9.2 uV because its table
starts at 0.1 mV of overdrive (a coarser threshold moves that point's decision time by tau ln(1 + error / 0.1 mV)).

The fit's progress lines now carry each run's CPU seconds (model/fit.py run_cpu_text: the Runner's user + system
time of that ngspice run, "CPU s not recorded" when a runner keeps none), so that a CI log shows where the time goes.

The fit with both changes: `make model-params` (signoff sim signoff/igmara.toml model --corner tt, pinned to three
cores with taskset) at 8937640, 2026-12-21, the model fitted on the extracted sampler (the other cells
schematics), every run simulated: fit_cpu_s 1,361 (against 2,096 at a6dd095), by run taps 569, race 355, pulse 161,
trim 153, strobe 73, aperture 39, vref 8, pulse_far 1, levels 0 CPU s; the bench 17.8 minutes of wall time (about
27 before). A first run at e6c6d96 (the same fit inputs but for two comments) gave the same parameters and
figures, fit_cpu_s 1,402. Against model/params/tt.json of a6dd095: the same trained codes (vref 28, delay 42, DFE 2,
trims 18 x 4) and race_vref_code 28; eye_height_mv 175.16 (174.78), eye_width_ui 0.8794 (0.8789), margin_mv_1e12
172.61 (172.24), margin_ui_1e12 0.7387 (0.7382), vmargin_mv 166.96 at vref codes 12..44 (the same), dfe_h1_mv
50.606 (the same); pulse_v within 19 uV of the file before, trim_shift_v within 0.17 mV, dfe_mid_v 0.044 mV,
cm_offset_v 0.022 mV; far tail 0.322..0.328 mV (0.443..0.449), DC balance -4.55..-0.17 mV (-5.65..+0.12), the
stitch's mismatch 7.9 uV.

Bench `model` at ss and ff on the tree at eb6c967 (`signoff sim signoff/igmara.toml model --corner ff -j 3 --out
build/signoff/h10_model_ff`, then the same at ss, pinned to three cores, 2026-12-21; the extracted sampler, the
other cells schematics; every run simulated), against the clean-clone CI at 65ebc31 at the same corner:

| | ss: this run (CI) | ff: this run (CI) |
|---|---|---|
| trained vref / delay / DFE / trims | 25 / 24 / 3 / 18 x 4 (the same) | 29 / 49 / 2 / 18 x 4 (the same) |
| eye_height_mv | 158.38 (158.02) | 172.90 (172.93) |
| eye_width_ui | 0.88387 (0.8833) | 0.86102 (0.8609) |
| margin_mv_1e12, margin_ui_1e12 | 155.19, 0.74318 (154.83, 0.7426) | 170.41, 0.72033 (170.44, 0.7202) |
| vref codes at the trained delay (vmargin_mv) | 11..40, 143.74 (the same) | 14..44, 164.35 (the same) |
| race_vref_code, dfe_h1_mv | 25, 49.166 (the same) | 29, 53.754 (the same) |
| stitch mismatch, uV; far tail, mV | 6.0; 0.230..0.234 (0.306..0.311) | 32.6; 0.437..0.444 (0.489..0.497) |
| fit_cpu_s | 1,330 (2,139) | 1,595 (2,322) |
| by run, CPU s | taps 503, race 434, trim 156, pulse 130, strobe 69, aperture 29, vref 8, pulse_far 1, levels 0 | taps 651, race 422, trim 196, pulse 189, strobe 87, aperture 38, vref 10, pulse_far 1, levels 1 |
| the bench's wall time | about 19 minutes | about 21 minutes |

Every corner inside the tolerance stated above. The largest parts of the fit are now benches/model_taps.sp and
benches/sampler_race.sp's fit form (about 70 % of it).

## model/params/tt.json after the redrawn cells and the route changes

`make model-params` at 515f53b (2026-12-21, 13:52 to 14:19 UTC, three cores of the machine at a load average of about
16; the cells redrawn with unchanged netlists except srlatch's Cw_qb and vref_ladder's Cw_vref gone, and the dqs_ck
route in fixture/strobe_path.sp and benches/model_pulse.sp): trained codes vref 28, dly 41, dfe 2, trims 18 18 18 18
(at 8937640: 28, 42, 2, 18); eye height 173.22 mV at tt (175.16), eye width 0.886 UI, vertical margin 156.52 mV
(predicted edges 13 .. 43); the fit 1,770 CPU s (taps 693, race 457, trim 260, pulse 177, strobe 104, aperture 59,
vref 17, pulse_far 2, levels 1) against 1,361 on a quieter machine, the bench 27.1 minutes of wall time and 1,925
CPU s. The one-code move of the delay is consistent with the route's 8 ps more on the strobe path at tt (half of a
16 ps step; docs/notes/strobe.md); what lowered the eye by 1.9 mV was not isolated.

## The fit's decks in runs side by side; model_taps without a reset a step

Why: benches `model` and `lane` each run their own fit at tt, ss and ff, and the fit was one chain:
benches/model_taps.sp (one ngspice run of 25 transients, its four sets each predicting its windows from the sets
before), the other decks beside it, and then, at the vref code that they predict, benches/sampler_race.sp's fit form
(one run, both signs). At 1f5820c the fit took 1,179 CPU s at ss and 1,464 s at ff (the runs below), taps 458 / 607
and race 361 / 304 of it, and 1,051 / 966 s of wall time, of which the taps run set 605 / 658 s and the race run
after it the rest.

What changed (each deck's header has the details):
- benches/sampler_race.sp's fit form: two runs side by side (deck parameter racesign, with racefit = 1), the 1 after a
  1 and the 0 after a 0, each with its own threshold search, 20 mV run, refinement and table runs; model/fit.py
  merge_race_signs takes the larger of the two signs as the combined run did, and holds their regeneration (the time
  from 1 to 0.1 mV) within 20 % of each other as the combined run did. The rows' form (racefit = 0, racesign 2) is
  not changed.
- benches/model_trim.sp: two runs side by side (trimside), each side of the sign, whose codes share nothing.
- benches/model_taps.sp: each step sets the data's levels by an alter of the source's pwl vector in place of an
  alterparam and a reset (a reset re-reads the netlist with the kit's models: 10 resets of this circuit cost 22.8 CPU s
  against 3.5 s for none, at ss), and only the read nodes are saved. The deck can also run as two parts (tapsets 1:
  sets 1 and 2; tapsets 2: sets 3 and 4 about guesses of their own in place of set 2's figures); the fit does not use
  them (model/fit.py TAPS_SPLIT off), for the reason below.
- model/fit.py runs these runs three at once, the race's two side by side after the others.

Why the taps deck is not split in the fit. Every step of these decks is its own operating point and transient, so a
part gives the figures that the whole run gives, except where a window changes: model_taps' second trials (each
sampler's second threshold in a transient, 2 ns after its first trial, whose decision it follows) depend on the
bisection's path (the deck's header), and split, sets 3 and 4 bisect over other windows. Their first trials ended on
the same brackets; of their second trials 4 moved at ss (tp_v4_d4_th1 24.1406 to 22.7344, tp_v20_d4_th1 30.2344 to
29.2969, tp_v36_d4_th1 43.8281 to 44.2969, tp_v40_d4_th0 -43.3594 to -41.9531 mV: 3, 2, 1, 3 brackets of 0.47 mV)
and 6 at ff (1 or 2 brackets, up to 0.94 mV), which moved cm_tap_scale by up to 0.020 / 0.011 and cm_offset_v by up
to 0.79 / 0.54 mV, the eye height by +0.27 / +0.03 mV and 6 / 3 cells of the 4,096 of the margin map (the trained
codes the same); at tt (cm_tap_scale within 0.0114, cm_offset_v 0.53 mV) the training's delay moved from 41 to 42
and the eye height from 173.22 to 178.19 mV. That is more than the deck's 0.47 mV bracket, and a trained code, so the
fit keeps the chain (tapsets 0):
with the alter in place of the reset its 48 figures are those of the deck before, and the split stays a measured
option (13 and 14 transients of wall time in place of 25).

Runs: `taskset -c 0,1,2 signoff sim signoff/igmara.toml model --corner C --out FOLDER`, in a worktree at 1f5820c
(today's fit), at af515bd (the taps split, the trim and the race in two runs each, the taps' alter: this section's
decks with TAPS_SPLIT in effect) and at de301a9 (the fit as committed: the taps whole); 2026-12-21, this 8-core
machine shared with other jobs (the load averages below); the extracted sampler, the other cells schematics; every
run simulated. CPU is user + system: the fit's progress lines for each run, /usr/bin/time -v for the bench; the
fit's wall time from its first run's start to its last run's end (the runs' files). The parameters and figures side
by side: docs/notes/fit_compare.md (written by docs/notes/fit_compare.py from those run folders, not kept).

| | ss | ff | tt |
|---|---|---|---|
| 1f5820c: when (UTC), load average at start / end | 21:09 to 21:29, 1.5 / 10.4 (one to five single-run deck trials beside it on the same three cores from 21:11 on) | 21:29 to 21:47, 8.7 / 8.3 (one or two deck trials beside it for about 6 minutes) | 22:22 to 22:44, 9.5 / 9.4 (two sampler_race runs beside it for its first 14 minutes) |
| 1f5820c: the bench's wall time, CPU s | 19.7 min, 1,303 | 17.9 min, 1,579 | 21.9 min, 1,534 |
| 1f5820c: the fit's wall time, CPU s | 1,051 s, 1,179 | 966 s, 1,464 | 1,186 s, 1,404 |
| 1f5820c: by run, CPU s | taps 458, race 361, trim 140, pulse 109, strobe 67, aperture 33, vref 10, pulse_far 1, levels 0 | taps 607, race 304, trim 212, pulse 190, strobe 79, aperture 56, vref 13, pulse_far 2, levels 1 | taps 540, race 365, trim 197, pulse 153, strobe 90, aperture 46, vref 10, pulse_far 1, levels 0 |
| af515bd (taps split): when, load | 21:48 to 21:58, 6.6 / 8.0 | 21:59 to 22:09, 8.8 / 6.2 | 22:10 to 22:22, 5.5 / 10.1 |
| af515bd: the bench's wall time, CPU s | 9.5 min, 1,298 | 9.8 min, 1,369 | 11.4 min, 1,513 |
| af515bd: the fit's wall time, CPU s | 470 s, 1,196 | 485 s, 1,261 | 568 s, 1,391 |
| af515bd: by run, CPU s | taps 231 + 246, race 148 + 161, trim 82 + 91, pulse 113, strobe 73, aperture 40, vref 10, pulse_far 1, levels 0 | taps 255 + 283, race 146 + 161, trim 78 + 75, pulse 158, strobe 65, aperture 33, vref 6, pulse_far 1, levels 0 | taps 272 + 285, race 170 + 193, trim 89 + 97, pulse 137, strobe 81, aperture 54, vref 12, pulse_far 1, levels 1 |
| de301a9 (as committed): when, load | 22:36 to 22:50, 8.0 / 7.7 (the 1f5820c run at tt beside it for its first 8 minutes) | not run | 22:50 to 23:03, 7.6 / 6.0 |
| de301a9: the bench's wall time, CPU s | 13.9 min, 1,297 | | 12.8 min, 1,336 |
| de301a9: the fit's wall time, CPU s | 720 s, 1,181 | | 659 s, 1,223 |
| de301a9: by run, CPU s | taps 450, race 143 + 159, trim 92 + 76, pulse 127, strobe 69, aperture 45, vref 19, pulse_far 1, levels 1 | | taps 483, race 155 + 172, trim 85 + 73, pulse 134, strobe 73, aperture 39, vref 8, pulse_far 1, levels 0 |

What each form gave against 1f5820c at the same corner:
- the race's two runs: every figure of the combined run to the last digit at ss, ff and tt (thresholds, table,
  tap_fall, settle, decide, reset, kickback, clk_rise; supply_ua the mean of the two runs'); race_t50_s and
  tap_rise_s the same.
- the trim's two runs: the twelve figures to the last digit at every corner; trim_shift_v the same.
- model_taps with the alter (no reset): at ss in the split form, sets 1 and 2's 24 figures and sets 3 and 4's first
  trials the same to the last digit; de301a9 (whole) at ss and at tt: its 48 figures the same to the last digit,
  and with them every parameter, the trained codes (25 / 23 / 3 / 18 x 4 at ss, 28 / 41 / 2 / 18 x 4 at tt), every
  figure of the stage (eye height 157.402 / 173.221 mV, width 0.874414 / 0.885664 UI) and the whole margin map.
- every other deck is unchanged, and its parameters were the same to the last digit (pulse_v, strobe_delay_s, vref_v,
  aperture_s, noise_vrms, levels).
- af515bd (taps split): dfe_tap_v, dfe_mid_v the same; cm_tap_scale / cm_offset_v within 0.0196 / 0.79 mV at ss, 0.0105
  / 0.54 mV at ff and 0.0114 / 0.53 mV at tt (the 1f5820c run at tt gave model/params/tt.json's parameters, every
  field); trained vref / delay / DFE / trims the same at ss (25 / 23 / 3 / 18 x 4) and ff (29 / 49 /
  2 / 18 x 4), at tt 28 / 42 / 2 / 18 x 4 (1f5820c: 28 / 41 / 2 / 18 x 4: the split moved the trained delay by one
  code, with 6 cells of the margin map); eye height 157.402 to 157.675 mV at ss, 175.78 to 175.81 at
  ff, 173.221 to 178.185 mV (the delay moved; the vref codes passing there 13..43 to 12..44, vmargin 156.52 to 166.96 mV) at tt; eye width 0.874414 to 0.874297 UI at ss, 0.86123 both at ff; the vref codes passing at the
  trained delay the same (11..39, 14..44).
- sampler_race's rows' form (racefit = 0): `signoff sim signoff/igmara.toml sampler_race --corner ss` at 1f5820c
  and at 3acc2a7 (the deck as committed but for its header's comments; 2026-12-21, 22:19 to 22:36 UTC, beside other
  runs): the whole log the same, 16,107 lines
  (decide_settle_ps 419.863); 508 and 487 user CPU s.

Where the time goes now (the fit as committed, three runs at once): the taps' one run of 25 transients (450 to 483
CPU s, about as many seconds of wall time) sets the first part, the other runs fitting beside it, and the race's two
runs after it are the serial tail (143 to 172 CPU s each, side by side). The fit's wall time fell from 1,051 to 720 s
at ss and from 1,186 to 659 s at tt (each old run with other runs of these on the same three cores for part of it,
the new ss run too: the loads in the table), bench model's from 19.7 to 13.9 and from 21.9 to 12.8 minutes
(the old runs' wall times are high by what ran beside them: at tt the taps' and the race's runs alone, 540 and 365
CPU s, would take about 905 s one after the other on an idle core; at ff, the cleanest pair, the split form took 485
against 966 s). The aim (at most 300 CPU s and 5 minutes of wall time a fit) is not met: the CPU stayed about what it was (1,181 against
1,179 at ss; 1,223 against 1,404 at tt, on a less loaded machine); the splits move work side by side, the taps' alter
saves about 2 CPU s a step, and what is left is the transients themselves. With the taps split as well the fit took
470 to 568 s, at the cost above.

Tried and not kept:
- save of the four written vectors in benches/model_pulse.sp: the same record (cmp), 108 against 109 CPU s at ss.
- save of outp in benches/model_trim.sp: the two sides' runs 72 + 71 against 140 CPU s for the whole deck without it.
- benches/model_aperture.sp by an alter of its pulse source in place of alterparam and reset: the same figures, 48.8
  against 49.1 CPU s, the two side by side at ss (a reset of that one-sampler circuit costs little).

Not done: a bisection steered inside one transient (each step would start from the previous step's state, not from
an operating point and the warm-up, which moves the second trials and the references' drift: the figures would not
stay what they are); the race's tail is still serial (each sign's table needs its refined threshold); the fit at ff
in the committed form (taps whole) and bench lane were not run (at ff the trim's and the race's runs and the taps'
sets 1 and 2 were run in the split form, the same figures as 1f5820c's); model/params/tt.json was not regenerated (its
inputs' digest changes with the decks; the 1f5820c and de301a9 runs at tt gave its parameters, every field).

### The fit in runs side by side at ff, and at all three corners in CI

The form of de301a9 (model_trim's and the race deck's fit form's two runs side by side, model_taps without a reset a
step) was not run at ff by bench model on its own. The clean-clone CI at 3c90136 (2026-12-21, this 8-core machine
with nothing else running) ran it at every corner, in bench model and in bench lane (each its own fit): the trained
codes, the eye and the margins are those of the clean-clone CI at b02e846 (the form before) at each corner: tt 28 /
41 / 2, 173.221 mV, 0.885664 UI; ss 25 / 23 / 3, 157.402 mV, 0.874414 UI; ff 29 / 49 / 2, 175.78 mV, 0.86123 UI;
ber_margin_time 0.72054 to 0.74497 UI and ber_margin_voltage 154.22 to 173.29 mV over the corners in both runs.
fit_cpu_s under CI's load: bench model 1,551 / 1,451 / 1,601 and bench lane 1,540 / 1,439 / 1,622 at tt / ss / ff (the
slots pool held the machine's ngspice runs of these benches to eight at once, with signoff's deck benches beside
them), against 1,068 for make model-params at tt on three quieter cores (2026-12-21, 23:10 to 23:21 UTC). The fit's
parameters themselves were compared field by field at tt (make model-params: model/params/tt.json unchanged but its
digest and CPU figure) and at ss (docs/notes/fit_compare.md); at ff only through these figures.
