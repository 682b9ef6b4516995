"""Writes the deck-log excerpts of the fit's tests (run: python3 tests/cases/model_logs.py): model_strobe_log.txt and
model_vref_log.txt, in the formats that benches/strobe_delay.sp (and, at its eight codes, benches/model_strobe.sp) and
benches/model_vref.sp print (interfaces sections 1 and 2), with numbers chosen here."""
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
    lines = ["* model_vref_log.txt (written by tests/cases/model_logs.py): benches/vref_ladder.sp figures in the format",
             "* of the interfaces (section 1); 0.6 V x (0.05 + 0.55 code / 63)"]
    for c in range(64):
        v = 600 * (0.05 + 0.55 * c / 63)
        lines.append(f"vref_c{c}_mv = {v:.4f}")
    lines += ["vref_min_mv = 30.0", "vref_max_mv = 360.0"]
    write("model_vref_log.txt", lines)


if __name__ == "__main__":
    main()
