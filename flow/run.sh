#!/usr/bin/env bash
# Stock ORFS flow on escal_ctrl, then its figures from the flow's own reports
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "no ihp-sg13g2 platform in $FLOW_HOME" >&2; exit 1; }

# Fresh run
# Every figure comes from this run, so nothing of an earlier one may stay.
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# Figures
logs="$work/logs/ihp-sg13g2/escal_ctrl/base"
reports="$work/reports/ihp-sg13g2/escal_ctrl/base"
python3 - "$logs/6_report.json" "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'EOF'
import json, math, sys

final_path, route_path, drc_path = sys.argv[1:]
failed = []

def load(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        failed.append(f"{path}: {error}")
        return {}

final = load(final_path)
route = load(route_path)

def number(metrics, key):
    value = metrics.get(key)
    if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) \
            and abs(value) < 1e29:
        return float(value)
    failed.append(f"{key} missing or unbounded ({value!r})")
    return None

def show(name, value, form="{:.4f}"):
    if value is not None:
        print(f"{name} = {form.format(value)}")

# Slack at each corner, setup and hold (recovery and removal included)
corners = {}
for corner in ("slow", "fast"):
    setup = number(final, f"finish__timing__setup__ws__corner:{corner}")
    hold = number(final, f"finish__timing__hold__ws__corner:{corner}")
    corners[corner] = (setup, hold)

# The corners together must give the flow's own worst slack
for index, kind in enumerate(("setup", "hold")):
    overall = number(final, f"finish__timing__{kind}__ws")
    each = [pair[index] for pair in corners.values()]
    if overall is not None and None not in each and abs(min(each) - overall) > 1e-3:
        failed.append(f"{kind}: corner minimum {min(each)} differs from the flow's {overall}")
        corners = {corner: (None, None) for corner in corners}

for corner, (setup, hold) in corners.items():
    show(f"worst_slack_{corner}_ns", None if None in (setup, hold) else min(setup, hold))

# Detailed-route DRC, by the metric and by the report's entries, and unrouted nets
drc = number(route, "detailedroute__route__drc_errors")
try:
    with open(drc_path) as handle:
        listed = sum(1 for line in handle if line.lower().startswith("violation type"))
except OSError as error:
    failed.append(f"{drc_path}: {error}")
    drc = None
unrouted = number(final, "finish__route__unrouted_nets")
show("route_violations", None if None in (drc, unrouted) else max(drc, listed) + unrouted, "{:.0f}")

# Cells and outline
show("area_um2", number(final, "finish__design__instance__area__stdcell"), "{:.2f}")
show("cell_count", number(final, "finish__design__instance__count__stdcell"), "{:.0f}")
show("core_area_um2", number(final, "finish__design__core__area"), "{:.2f}")
for name in ("core", "die"):
    for side in ("width", "height"):
        show(f"{name}_{side}_um", number(final, f"finish__design__{name}__{side}"), "{:.2f}")

for message in failed:
    print(f"error: {message}", file=sys.stderr)
sys.exit(1 if failed else 0)
EOF
