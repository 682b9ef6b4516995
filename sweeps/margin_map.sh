#!/usr/bin/env bash
# make margin-map: the transistor margin map at tt on a coarse grid, drawn on the model's map.
#  1. `bash lane/follow.sh model tt` (signoff sim of the model bench: the model stage, its own fit), which leaves the
#     corner header, the cells' netlist and model_stage.json (the trained codes, the model's worst-case patterns and
#     its race-aware margin map, and the path of its parameters). KEEP_STAGE=1 takes the stage of an earlier
#     `make model CORNER=tt` in this clone instead (the output says so, with that run's times), or with
#     STAGE_DIR=build/signoff/.../tt the stage of another signoff sim's run folder (bench model or lane at tt);
#  2. the grid (lane/margin_map.py map_grid): every fourth delay code from the trained one across the model's passing
#     delay codes at the trained vref (its map's row), and one code beyond each end, run from the trained code
#     outwards; MAP_CODES=d,d,... runs those codes instead (a count: the first ones of the grid);
#  3. python -m lane lane --stage-record (development flags) on copies of that header and netlist in build/margin_map:
#     the PRBS runs at the trained codes (the pad delay and sampling phases), then at each delay code of the grid the
#     lane's vertical margin search (lane/margin.py margin_search, run_margin_batch) at that delay code, each test 4
#     runs, at most MAP_BOUND tests a column (default lane.margin_map.MAP_BOUND), 4 ngspice runs at once; MAP_TESTS,
#     when set, the most tests of the whole map (a count: a column starts only while its bound fits);
#  4. docs/plots/plot_margin_map.py draws the columns on the model's map: docs/plots/margin_map_tt.png.
# The output, with the command, the commit and the start and end times, goes to docs/sweeps/margin_map_tt.txt and the
# map's record to docs/sweeps/margin_map_tt.json (both committed, whatever the result); the status is the lane's.
# HMARGIN=1 (make hmargin): steps 1 and 3 alike, but after the PRBS runs the horizontal check at the trained vref
# (python -m lane lane --hmargin: the passing delay codes on transistors against the model's map's row, the margin
# search's rounds over delay codes, at most H_BOUND tests, default 12) in place of the map; its output goes to
# docs/sweeps/hmargin_tt.txt (committed, whatever the result), no record and no plot. The signed bench lane runs no
# horizontal check (no CI run bracketed its edges within its bound of 4 tests).
set -euo pipefail
hmargin=${HMARGIN:-0}
out=docs/sweeps/margin_map_tt.txt
rec_out=docs/sweeps/margin_map_tt.json
png=docs/plots/margin_map_tt.png
dir=build/margin_map
if [ "$hmargin" = 1 ]; then
  out=docs/sweeps/hmargin_tt.txt
  dir=build/hmargin
fi
jobs=${JOBS:-4}
st=${STAGE_DIR:-build/signoff/igmara.sim.model/spec/model/tt}
rm -rf "$dir" && mkdir -p "$dir"
if [ "${KEEP_STAGE:-0}" = 1 ]; then
  test -f "$st/command.log" || { echo "margin-map: KEEP_STAGE=1 but no model stage in $st"; exit 1; }
  stage_note="the model stage of an earlier 'bash lane/follow.sh model tt' in this clone ($st, command.log of $(date -u -r "$st/command.log" '+%Y-%m-%d %H:%M:%S UTC'))"
  if [ -n "${STAGE_DIR:-}" ]; then
    stage_note="the model stage of an earlier signoff sim's run folder in this clone, given as STAGE_DIR ($st, command.log of $(date -u -r "$st/command.log" '+%Y-%m-%d %H:%M:%S UTC'))"
  fi
else
  bash lane/follow.sh model tt
  stage_note="the model stage run just before by this script ('bash lane/follow.sh model tt', $st)"
fi
cp "$st/header.spice" "$st/cells.spice" "$dir/"
rec=$(find "$st" -name model_stage.json | head -1)
test -n "$rec" || { echo "margin-map: the model stage did not finish (no model_stage.json in $st)"; exit 1; }
cp "$rec" "$dir/model_stage.json"
read -r codes grid row < <(.venv/bin/python - "$rec" "${MAP_CODES:-}" <<'P'
import json, sys
from lane.margin import row_edges
from lane.margin_map import map_grid, parse_codes
d = json.load(open(sys.argv[1]))
c = d["codes"]
lo, hi = row_edges(d["map"], c["vref"], c["dly"])
grid = parse_codes(sys.argv[2]) if sys.argv[2] else map_grid(lo, hi, c["dly"])
print(",".join(str(x) for x in [c["vref"], c["dly"], c["dfe"]] + c["trim"]), ",".join(map(str, grid)), f"{lo}..{hi}")
P
)
bound=()
[ -n "${MAP_BOUND:-}" ] && bound=(--map-bound "$MAP_BOUND")
[ -n "${MAP_TESTS:-}" ] && bound+=(--map-tests "$MAP_TESTS")
cmd=(.venv/bin/python -m lane lane --stage-record "$dir/model_stage.json" --map-codes "$grid" "${bound[@]}"
     --map-out "$dir/margin_map.json" --jobs "$jobs" --header "$dir/header.spice" --netlist "$dir/cells.spice"
     --dir "$dir")
what="the transistor margin map at tt, the lane's vertical margin search at each delay code of a coarse grid"
if [ "$hmargin" = 1 ]; then
  cmd=(.venv/bin/python -m lane lane --stage-record "$dir/model_stage.json" --hmargin --h-bound "${H_BOUND:-12}"
       --jobs "$jobs" --header "$dir/header.spice" --netlist "$dir/cells.spice" --dir "$dir")
  what="the horizontal check at tt, the passing delay codes at the trained vref on transistors against the model's"
fi
commit="$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- lane model sweeps || echo ' (with uncommitted changes)')"
sampler=$(grep -m1 -E '^\* sampler' "$dir/cells.spice" || true)
{
  echo "# make $([ "$hmargin" = 1 ] && echo hmargin || echo margin-map) (sweeps/margin_map.sh): $what"
  echo "# generated by sweeps/margin_map.sh; commit $commit, $(nproc) cores, $jobs ngspice runs at once"
  echo "# model stage: $stage_note"
  echo "# codes from the model stage's training at tt: vref,dly,dfe,trim0..3 = $codes; the model's passing delay codes at the trained vref: $row"
  echo "# the model's map: the map of the model stage's record (model_stage.json, race-aware, at the trained DFE code and trims)"
  if [ "$hmargin" = 1 ]; then
    echo "# horizontal check: at most ${H_BOUND:-12} tests, from the model's edges $row at the trained vref"
  else
    echo "# delay codes, in the order run: $grid"
  fi
  echo "# cells' netlist: the model stage's cells.spice (sampler line: ${sampler:-none found})"
  echo "# command: SIGNOFF_VDD=1.8 SIGNOFF_VDDQ=0.6 ${cmd[*]}"
  echo "# started $(date -u '+%Y-%m-%d %H:%M:%S UTC')"
} > "$out"
set +e
SIGNOFF_VDD=1.8 SIGNOFF_VDDQ=0.6 /usr/bin/time -f "# CPU %U s user, %S s system, %e s wall" "${cmd[@]}" >>"$out" 2>&1
rc=$?
set -e
echo "# ended $(date -u '+%Y-%m-%d %H:%M:%S UTC'), status $rc" >> "$out"
if [ "$hmargin" != 1 ] && [ -f "$dir/margin_map.json" ]; then
  cp "$dir/margin_map.json" "$rec_out"
  params=$(.venv/bin/python -c 'import json,sys; print(json.load(open(sys.argv[1]))["params_path"])' "$rec")
  .venv/bin/python docs/plots/plot_margin_map.py "$params" "$rec" "$png" --map "$rec_out" \
    --run "make margin-map at $commit, $(date -u '+%Y-%m-%d'); transistors: extracted sampler, schematic other cells" \
    >> "$out" 2>&1 || echo "# the plot failed" >> "$out"
fi
cat "$out"
exit "$rc"
