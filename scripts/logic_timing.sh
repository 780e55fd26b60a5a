#!/usr/bin/env bash
# Synthesis of the logic to the kit's slow Liberty and static timing at 100 MHz.
# Usage: scripts/logic_timing.sh TOP OUTDIR
set -euo pipefail

top=${1:?top module}
out=${2:?output folder}
root=$(cd "$(dirname "$0")/.." && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

for file in "$lib"; do
  [ -f "$file" ] || { echo "logic_timing: missing $file" >&2; exit 1; }
done
mkdir -p "$out"
cd "$out"

# SYNTHESIS
# Carry chains are mapped as Kogge-Stone, because ripple carries alone take
# most of the cycle at ss. pick stays a module of its own so that bbpd
# reaches the flops through one mux level and a buffer tree, and it is
# mapped first with a 1.5 ns target so that ABC sizes that tree. The rest is
# mapped to 8 ns, because ABC's delay leaves out clock to Q, setup and the
# derate, and it reads about 1 ns short of OpenSTA on these paths.
cat > abc.constr <<END
set_driving_cell sky130_fd_sc_hd__inv_2
set_load 0.01
END

cat > synth.ys <<END
read_slang --keep-hierarchy $(ls "$root"/rtl/*.sv | tr '\n' ' ') --top $top
hierarchy -top $top
setattr -mod -set keep_hierarchy 1 pick\$*
chformal -remove
synth -top $top -flatten -run :fine
opt -fast -full
memory_map
opt -full
techmap -map +/techmap.v -dont_map \$lcu
techmap -map +/choices/kogge-stone.v
techmap
opt -fast
dfflibmap -liberty $lib
abc -liberty $lib -constr abc.constr -D 1500 -dont_use sky130_fd_sc_hd__lpflow_* pick\$*
abc -liberty $lib -constr abc.constr -D 8000 -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean
stat -liberty $lib
write_verilog -noattr -noexpr $top.v
END

yosys -q -l synth.log synth.ys > /dev/null

# STATIC TIMING
# bbpd settles 2 ns after the rising reference edge, 7 ns after this clock's
# rising edge. rst_n, fb and ph are asynchronous and end in two-flop
# synchronizers, so their paths into clk are false. The APB is taken as
# synchronous to clk with 3 ns either side.
cat > sta.tcl <<END
read_liberty $lib
read_verilog $top.v
link_design $top
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 7 -clock clk [get_ports bbpd]
set_false_path -from [get_ports rst_n]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
END

if [ "$top" = pecsamp_ctrl ]; then
  cat >> sta.tcl <<'END'
create_clock -name fb -period 6.67 [get_ports fb]
set_clock_groups -asynchronous -group clk -group fb
set_false_path -from [get_ports ph]
set_input_delay 3 -clock clk [get_ports {psel penable pwrite paddr pwdata}]
set_output_delay 3 -clock clk [get_ports {prdata pready pslverr}]
END
fi

cat >> sta.tcl <<'END'
report_checks -path_delay max -digits 3 -fields {net}
report_checks -path_delay min -digits 3
report_checks -path_delay max -from [get_ports bbpd] -digits 3
report_tns -digits 3
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "bbpd_slack_ns = [format %.3f [get_property [lindex [find_timing_paths -from [get_ports bbpd] -path_delay max] 0] slack]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
END

sta -no_splash -exit sta.tcl > sta.log 2>&1 || { tail -n 20 sta.log >&2; echo "logic_timing: sta failed" >&2; exit 1; }
if grep -q '^Error' sta.log; then grep '^Error' sta.log >&2; exit 1; fi

grep -m1 'Chip area for top module' synth.log | sed 's/^ *//'
grep '_slack_ns = ' sta.log
