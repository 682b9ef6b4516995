"""Writes the deck-log excerpts of the fit's tests (run: python3 tests/cases/model_logs.py): model_strobe_log.txt,
model_strobe_taps_log.txt, model_vref_log.txt, model_race_log.txt and model_race_sign1_log.txt /
model_race_sign0_log.txt (the race deck's fit form, one sign a run), in the formats that benches/strobe_delay.sp,
benches/model_strobe.sp, benches/model_vref.sp (interfaces sections 1 and 2) and benches/sampler_race.sp print, with
numbers chosen here. The race excerpt holds ngspice's own meas lines ("name = value" too, as every meas prints them)
and the deck's echo lines around its figures, as its log holds them; so does the model_strobe excerpt."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def write(name, lines):
    with open(os.path.join(HERE, name), "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    lines = ["* model_strobe_log.txt (written by tests/cases/model_logs.py): benches/strobe_delay.sp figures in the",
             "* format of the interfaces (section 2); dly_c{code}_p{k}_ps = 1200 + 15 code + 2 k (ps)",
             "step_ps = 15.0", "range_ps = 945.0", "least_step_ps = 15.0", "phase_error_ps = 2.0"]
    for c in range(64):
        lines.append(f"code {c}: delay {1200 + 15 * c:.3f} ps (dqs_rx 300.0 ps, dly_line {400 + 15 * c:.1f} ps), ck0")
        for k in range(4):
            lines.append(f"dly_c{c}_p{k}_ps = {1200 + 15 * c + 2 * k:.4f}")
    write("model_strobe_log.txt", lines)
    # benches/model_strobe.sp: the same line, 1200 + 15 code + 2 k ps to pin k, 15 ps a load unit on every node; an
    # edge's taps at d8, d12, d14, d15 from segments of 600, 200, 120, 80 and 200 ps at code 0, each bit's units in
    # its own run (bit 4: 16 units in the first segment .. bit 0: one in the last) and bit 5's 32 spread over the
    # runs by their nodes (16, 8, 4, 2 and 2); the pin of a pair that each window's edge makes varies
    lines = ["* model_strobe_taps_log.txt (written by tests/cases/model_logs.py): benches/model_strobe.sp's log, an "
             "excerpt; delay to pin k 1200 + 15 code + 2 k (ps)",
             "tpr                 =  5.583759e-09", "tck                 =  7.237903e-09"]
    for k in range(4):
        lines.append(f"dly_c0_p{k}_ps = {1200 + 2 * k:.4f}")
    pins = {0: (0, 1), 10: (2, 1), 21: (2, 3), 31: (0, 3), 32: (0, 1), 42: (2, 1), 53: (2, 3), 63: (0, 3)}
    for c, (pr, pf) in pins.items():
        seg = [600 + 15 * (16 * (c >> 4 & 1) + 16 * (c >> 5)), 200 + 15 * (8 * (c >> 3 & 1) + 8 * (c >> 5)),
               120 + 15 * (4 * (c >> 2 & 1) + 4 * (c >> 5)), 80 + 15 * (2 * (c >> 1 & 1) + 2 * (c >> 5)),
               200 + 15 * ((c & 1) + 2 * (c >> 5))]
        for s, p in (("r", pr), ("f", pf)):
            lines.append(f"pin_c{c}_{s} = {p}")
            lines.append(f"dly_c{c}_{s}_ps = {sum(seg) + 2 * p:.4f}")
            for name, n in (("d8", 1), ("d12", 2), ("d14", 3), ("d15", 4)):
                lines.append(f"tap_c{c}_{s}_{name}_ps = {sum(seg[:n]):.4f}")
    lines += ["settle_margin_ps = 361.91", "exit_margin_ps = 151.047", "Note: Simulation executed from .control section"]
    write("model_strobe_taps_log.txt", lines)
    lines = ["* model_vref_log.txt (written by tests/cases/model_logs.py): benches/vref_ladder.sp figures in the format",
             "* of the interfaces (section 1); 0.6 V x (0.05 + 0.55 code / 63)"]
    for c in range(64):
        v = 600 * (0.05 + 0.55 * c / 63)
        lines.append(f"vref_c{c}_mv = {v:.4f}")
    lines += ["vref_min_mv = 30.0", "vref_max_mv = 360.0"]
    write("model_vref_log.txt", lines)
    # benches/sampler_race.sp: the table 402.5, 341.0, 298.4, 268.9, 251.3 ps at 0.1, 1, 5, 20, 50 mV (the larger
    # sign), the gates' fall 41.7 ps; meas lines of its last run and per-trim figures with other values around them
    lines = ["* model_race_log.txt (written by tests/cases/model_logs.py): benches/sampler_race.sp's log, an excerpt",
             "vref at code: 0.168521 V",
             "trim end 1, sign 1: threshold in force 58.0124 mV from vref",
             "d                   =  1.800757e+00",
             "tc                  =  2.640300e-09",
             "ha                  =  3.083000e-09",
             "run 4 (trim end 1, sign 1, overdrive 0.1 mV): the decided side's tap gates at 50 % 402.5 ps after the clk "
             "pin's 50 % crossing",
             "settle_trim_m15_ps = 335.1", "decide1_trim_m15_ps = 295.1", "decide0_trim_m15_ps = 290.2",
             "tap_fall_trim_m15_ps = 40.2", "settle_trim_p15_ps = 338.6", "tap_fall_trim_p15_ps = 41.7",
             "clk_rise_ps = 60.9", "supply_ua = 112.1",
             "table, overdrive 0.1 mV: the 1 402.5 ps, the 0 399.8 ps",
             "dt_od0p1_ps = 402.5", "dt_od1_ps = 341.0", "dt_od5_ps = 298.4", "dt_od20_ps = 268.9",
             "dt_od50_ps = 251.3", "table_trim = 15", "regen_tau1_ps = 26.7", "regen_tau0_ps = 26.9",
             "tap_fall_ps = 41.7", "kickback_mv = -0.3371", "kickback_peak_mv = 0.5866", "decide_settle_ps = 338.6",
             "Note: Simulation executed from .control section"]
    write("model_race_log.txt", lines)
    # benches/sampler_race.sp's fit form, one sign a run (racesign 1, racesign 0): each sign's table, unequal so that
    # the larger of the two comes from the 1 at 0.1, 1 and 50 mV and from the 0 at 5 and 20 mV (the combined table
    # above: 402.5, 341.0, 298.4, 268.9, 251.3 ps), the gates' fall 41.7 ps (the 1) and 44.9 ps (the 0)
    for sg, table, fall in ((1, (402.5, 341.0, 297.1, 262.0, 251.3), 41.7), (0, (399.8, 338.1, 298.4, 268.9, 245.0),
                                                                            44.9)):
        lines = [f"* model_race_sign{sg}_log.txt (written by tests/cases/model_logs.py): benches/sampler_race.sp's log "
                 f"in its fit form with racesign = {sg}, an excerpt",
                 "vref at code: 0.168521 V",
                 f"trim end 1, sign {sg}: threshold in force {58.0124 if sg else -3.4472} mV from vref",
                 "d                   =  1.800757e+00",
                 "tc                  =  2.640300e-09",
                 "ha                  =  3.083000e-09",
                 f"run {4 + (1 - sg)} (trim end 1, sign {sg}, overdrive 0.1 mV): the decided side's tap gates at 50 % "
                 f"{table[0]} ps after the clk pin's 50 % crossing",
                 "bisection transients (3.35 ns): 11",
                 f"race_sign = {sg}",
                 f"settle{sg}_trim_p15_ps = {336.2 if sg else 338.6}", f"decide{sg}_trim_p15_ps = {table[3]}",
                 f"tap_fall{sg}_trim_p15_ps = {fall}", f"tap_fall{sg}_ps = {fall}",
                 f"reset{sg}_trim_p15_ps = 690.1", f"kickback{sg}_trim_p15_mv = -0.3371",
                 f"kickback_peak{sg}_trim_p15_mv = 0.5866", f"thr{sg}_trim_p15_mv = {58.0124 if sg else -3.4472}"]
        if sg == 1:
            lines.append("clk_rise_ps = 60.9")
        lines.append(f"supply{sg}_ua = 112.1")
        for od, name, v in zip((0.1, 1, 5, 20, 50), ("0p1", "1", "5", "20", "50"), table):
            lines += [f"table, overdrive {od} mV: sign {sg} {v} ps", f"dt{sg}_od{name}_ps = {v}"]
        lines += ["table_trim = 15", f"regen_tau{sg}_ps = {(table[0] - table[1]) / 2.302585:.4f}",
                  f"the fit's form (racefit 1), sign {sg} alone: s = +15; the other sign's figures are in its own run",
                  "Note: Simulation executed from .control section"]
        write(f"model_race_sign{sg}_log.txt", lines)


if __name__ == "__main__":
    main()
