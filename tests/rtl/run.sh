#!/usr/bin/env bash
# RTL testbenches
# Give bench names as arguments to run only those benches.
set -u

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
BUILD=${BUILD:-$ROOT/build/rtl_tests}
RTL=("$ROOT/rtl/accumulator.sv" "$ROOT/rtl/dtc_code.sv" "$ROOT/rtl/fld_hold.sv" "$ROOT/rtl/loop_logic.sv")
CTRL=("$ROOT/rtl/accumulator.sv" "$ROOT/rtl/dtc_code.sv" "$ROOT/rtl/fld_hold.sv" "$ROOT/rtl/regs.sv"
      "$ROOT/rtl/sequencer.sv" "$ROOT/rtl/band_search.sv" "$ROOT/rtl/dtc_lms.sv" "$ROOT/rtl/lock_detect.sv"
      "$ROOT/rtl/monitor.sv" "$ROOT/rtl/bbpd_trim.sv" "$ROOT/rtl/gladyn_ctrl.sv")
WANTED=("$@")

mkdir -p "$BUILD"
passed=0
failed=0
reset_unknowns=0

# Tell whether a bench was asked for
wanted() {
  [ ${#WANTED[@]} -eq 0 ] && return 0
  local name
  for name in "${WANTED[@]}"; do
    [ "$name" = "$1" ] && return 0
  done
  return 1
}

# Stop when a tool is missing
tools=(iverilog vvp)
wanted yosys && tools+=(yosys)
wanted cosim_check && tools+=(ngspice)
for tool in "${tools[@]}"; do
  if ! command -v "$tool" > /dev/null; then
    echo "FAIL $tool is not on the PATH"
    echo "rtl tests: not run"
    exit 1
  fi
done

# Record one result
result() {
  if [ "$2" -eq 0 ]; then
    echo "PASS $1"
    passed=$((passed + 1))
  else
    echo "FAIL $1"
    failed=$((failed + 1))
  fi
}

# Compile and run one testbench: name, top, sources, then -- and plusargs
run_bench() {
  local name=$1 top=$2
  shift 2
  local sources=()
  while [ $# -gt 0 ] && [ "$1" != "--" ]; do
    sources+=("$1")
    shift
  done
  [ $# -gt 0 ] && shift
  local log="$BUILD/$name.log"

  wanted "$name" || return 0
  echo "== $name"
  rm -f "$log"
  if ! iverilog -g2012 -Wall -s "$top" -o "$BUILD/$name.vvp" "${sources[@]}" > "$log" 2>&1; then
    cat "$log"
    result "$name (compile)" 1
    return
  fi
  vvp -n "$BUILD/$name.vvp" "$@" 2>&1 | tee -a "$log" | grep -E '^(PASS|FAIL|FATAL)|failures|reset_unknowns'
  local status=${PIPESTATUS[0]}
  if grep -q '^FAIL' "$log"; then
    status=1
  fi
  local unknowns
  unknowns=$(sed -n 's/.*reset_unknowns *= *\([0-9]*\).*/\1/p' "$log" | tail -1)
  reset_unknowns=$((reset_unknowns + ${unknowns:-0}))
  result "$name" "$status"
}

# Run the module testbenches
run_bench accumulator tb_accumulator "${RTL[0]}" "$ROOT/tests/rtl/tb_accumulator.sv"
run_bench dtc_code tb_dtc_code "${RTL[0]}" "${RTL[1]}" "$ROOT/tests/rtl/tb_dtc_code.sv"
run_bench fld_hold tb_fld_hold "${RTL[2]}" "$ROOT/tests/rtl/tb_fld_hold.sv"
run_bench regs tb_regs "$ROOT/rtl/regs.sv" "$ROOT/tests/rtl/tb_regs.sv"
run_bench lock_detect tb_lock_detect "$ROOT/rtl/lock_detect.sv" "$ROOT/tests/rtl/tb_lock_detect.sv"
run_bench dtc_lms tb_dtc_lms "$ROOT/rtl/dtc_lms.sv" "$ROOT/tests/rtl/tb_dtc_lms.sv"
run_bench band_search tb_band_search "$ROOT/rtl/band_search.sv" "$ROOT/tests/rtl/tb_band_search.sv"
run_bench monitor tb_monitor "$ROOT/rtl/monitor.sv" "$ROOT/tests/rtl/tb_monitor.sv"

# Run the trim alone and in the logic top
run_bench bbpd_trim tb_bbpd_trim "${CTRL[@]}" "$ROOT/tests/rtl/tb_bbpd_trim.sv"

# Run the logic top around a behavioural loop
run_bench gladyn_ctrl tb_gladyn_ctrl "${CTRL[@]}" "$ROOT/tests/rtl/tb_gladyn_ctrl.sv"

# Check the logic top for unknown outputs after reset
run_bench gladyn_reset tb_gladyn_reset "${CTRL[@]}" "$ROOT/tests/rtl/tb_gladyn_reset.sv"
if wanted gladyn_reset && ! grep -q '^reset_unknowns = [0-9]*$' "$BUILD/gladyn_reset.log" 2> /dev/null; then
  result "gladyn_reset printed no reset_unknowns line" 1
fi

# Run the co-simulation top with three configurations from plusargs
run_bench loop_logic_19p2 tb_loop_logic "${RTL[@]}" "$ROOT/tests/rtl/tb_loop_logic.sv" -- \
  +n_int=19 +fraction=13107 +gain=19232 +dapd_en=1 +residue=13107
run_bench loop_logic_9p6 tb_loop_logic "${RTL[@]}" "$ROOT/tests/rtl/tb_loop_logic.sv" -- \
  +n_int=9 +fraction=39322 +gain=40000 +dapd_en=0 +residue=0
run_bench loop_logic_hold_24 tb_loop_logic "${RTL[@]}" "$ROOT/tests/rtl/tb_loop_logic.sv" -- \
  +n_int=19 +fraction=13107 +gain=19232 +dapd_en=1 +residue=13107 +fld_hold=24

# Read both tops into Yosys and reject latches
if wanted yosys; then
  echo "== yosys read_slang"
  yosys -q -l "$BUILD/yosys.log" -p "read_slang ${RTL[*]} --top loop_logic; hierarchy -check -top loop_logic; proc; select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr; check -assert; synth -top loop_logic" > /dev/null 2>&1
  result "yosys read_slang and synth" $?
  yosys -q -l "$BUILD/yosys_ctrl.log" -p "read_slang ${CTRL[*]} --top gladyn_ctrl; hierarchy -check -top gladyn_ctrl; proc; select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr; check -assert; synth -top gladyn_ctrl" > /dev/null 2>&1
  result "yosys read_slang and synth of gladyn_ctrl" $?
fi

# Run the ngspice deck through d_cosim
# ngspice can stop early and still exit 0, so the deck's last line is required too.
if wanted cosim_check; then
  echo "== cosim_check"
  run_dir="$BUILD/cosim_check"
  mkdir -p "$run_dir"
  rm -f "$run_dir/cosim_check.log"
  echo "set num_threads=1" > "$run_dir/.spiceinit"
  status=1
  if iverilog -g2012 -s loop_logic -o "$run_dir/loop_logic.vvp" "${RTL[@]}"; then
    (cd "$run_dir" && ngspice -b "$ROOT/benches/cosim_check.sp" > cosim_check.log 2>&1)
    status=$?
    grep -E '^cycle|latency|wide_cycles|FAIL|cosim_check failures|mismatched' "$run_dir/cosim_check.log"
    grep -q '^cosim_check failures 0$' "$run_dir/cosim_check.log" || status=1
    grep -q 'mismatched XSPICE/co-simulator' "$run_dir/cosim_check.log" && status=1
  fi
  result "cosim_check" "$status"
fi

# Fail when no bench ran
if [ $((passed + failed)) -eq 0 ]; then
  echo "FAIL no bench matched: ${WANTED[*]}"
  failed=1
fi
echo "rtl tests: $passed passed, $failed failed, reset_unknowns $reset_unknowns"
[ "$failed" -eq 0 ] && [ "$reset_unknowns" -eq 0 ]
