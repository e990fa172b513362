#!/bin/sh
# Sequencer bench and reset test
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/verify}
mkdir -p "$run"

# Print the one line NAME = integer of a log, or fail
figure() {
    count=$(grep -c "^$1 *=" "$2" || true)
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    if [ "$count" -ne 1 ] || [ -z "$value" ]; then
        echo "sequencer: $2 holds no single line '$1 = integer'" >&2
        return 1
    fi
    echo "$1 = $value"
}

# Compile and run one bench, keeping its log out of the figures
simulate() {
    name=$1
    shift
    echo "sequencer: compiling $name"
    if ! iverilog -g2012 -Wall -o "$run/$name.vvp" "$@" "$root/rtl/sequencer.sv" > "$run/$name.compile.log" 2>&1; then
        cat "$run/$name.compile.log" >&2 || true
        echo "sequencer: $name does not compile" >&2
        exit 1
    fi
    echo "sequencer: running $name"
    if ! vvp -N "$run/$name.vvp" > "$run/$name.log" 2>&1; then
        cat "$run/$name.log" >&2 || true
        echo "sequencer: $name stopped with an error" >&2
        exit 1
    fi
    grep -v -e "^failures *=" -e "^unknown_outputs *=" "$run/$name.log" || true
}

# Lint the RTL
echo "sequencer: linting rtl/sequencer.sv with read_slang"
if ! yosys -q -l "$run/lint.log" -p "read_slang $root/rtl/sequencer.sv --top sequencer; hierarchy -check -top sequencer; proc; check -assert" > /dev/null 2>&1; then
    cat "$run/lint.log" >&2 || true
    echo "sequencer: lint failed" >&2
    exit 1
fi

simulate sequencer_tb "$root/verify/sequencer_tb.sv"
simulate sequencer_reset_tb "$root/verify/sequencer_reset_tb.sv"

failures=$(figure failures "$run/sequencer_tb.log")
unknown=$(figure unknown_outputs "$run/sequencer_reset_tb.log")
echo "$failures"
echo "$unknown"
