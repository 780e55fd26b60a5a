#!/usr/bin/env bash
set -euo pipefail

top=${1:?usage: scripts/logic_timing.sh TOP OUTDIR}
out=${2:?usage: scripts/logic_timing.sh TOP OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)

fail() { echo "logic_timing: $*" >&2; exit 1; }

# TOOLS AND FILES
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
for tool in make yosys openroad sta; do
  command -v "$tool" > /dev/null || fail "missing tool $tool"
done
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
corners="ss_100C_1v60 ff_n40C_1v95"
for file in "$FLOW_HOME/Makefile" "$FLOW_HOME/scripts/synth.tcl" "$root/rtl/flow/config.mk" \
            "$root/rtl/flow/constraint.sdc"; do
  [ -f "$file" ] || fail "missing $file"
done
for corner in $corners; do
  [ -f "$liberty_dir/sky130_fd_sc_hd__$corner.lib" ] || fail "missing Liberty $corner"
done

mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/flow

# SYNTHESIS
# The stock flow's own synthesis step, with its work folders here. It starts
# from nothing each time, because its make rules do not see a change of the
# configuration or the constraints.
rm -rf "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/rtl/flow/config.mk" DESIGN_NAME="$top" \
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=1 synth > "$out/synth.log" 2>&1 \
  || { tail -n 20 "$out/synth.log" >&2; fail "synthesis failed"; }

netlist=$work/results/sky130hd/$top/base/1_2_yosys.v
stat=$work/reports/sky130hd/$top/base/synth_stat.txt
[ -s "$netlist" ] || fail "no netlist from synthesis"
[ -s "$stat" ] || fail "no synthesis statistics"
if grep -q '\$assert\|\$assume\|\$cover\|\$check' "$netlist"; then
  fail "assertions left in the netlist"
fi
area=$(sed -n 's/^ *Chip area for \(top \)\?module.*: *\([0-9.]*\).*/\2/p' "$stat" | tail -n 1)
[ -n "$area" ] || fail "no chip area in $stat"
echo "area_um2 = $area"

# STATIC TIMING
# One corner a run, with the flow's own constraints, ideal clocks and no wires.
for corner in $corners; do
  cat > "$out/sta_$corner.tcl" <<END
read_liberty $liberty_dir/sky130_fd_sc_hd__$corner.lib
read_verilog $netlist
link_design $top
read_sdc $root/rtl/flow/constraint.sdc
report_checks -path_delay max -digits 3 -fields {fanout}
report_checks -path_delay min -digits 3
report_checks -path_delay max -digits 3 -group_path_count 40 -format end
report_tns -digits 3
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
puts "bbpd_slack_ns = [format %.3f [get_property [lindex [find_timing_paths -from [get_ports bbpd] -path_delay max] 0] slack]]"
END
  log=$out/sta_$corner.log
  sta -no_splash -exit "$out/sta_$corner.tcl" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "sta failed at $corner"; }
  if grep -q '^Error' "$log"; then grep '^Error' "$log" >&2; fail "sta error at $corner"; fi
  for figure in setup_slack_ns hold_slack_ns bbpd_slack_ns; do
    grep -q "^$figure = -\?[0-9]" "$log" || fail "no $figure at $corner"
    sed -n "s/^$figure = /${corner}.$figure = /p" "$log"
  done
done

# VERDICT
status=0
for corner in $corners; do
  for figure in setup_slack_ns hold_slack_ns; do
    if grep -q "^$figure = -" "$out/sta_$corner.log"; then
      echo "logic_timing: negative $figure at $corner" >&2
      status=1
    fi
  done
done
exit $status
