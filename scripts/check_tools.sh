#!/bin/sh
# ------------------------------------------------------------------------------
# check_tools.sh    Tools and kit that the project does not install
# ------------------------------------------------------------------------------
# Every missing item is printed before the exit, so one run names them all.
missing=0

# tools on PATH
for tool in signoff ngspice iverilog vvp verilator yosys magic netgen openroad; do
    if ! command -v "$tool" > /dev/null 2>&1; then
        echo "missing tool: $tool (not found on PATH)"
        missing=1
    fi
done

# klayout module, from PYTHON_EXE or else python3
klayout=0
for python in "${PYTHON_EXE:-}" python3; do
    [ -n "$python" ] || continue
    if "$python" -c 'import klayout.db' > /dev/null 2>&1; then
        klayout=1
        break
    fi
done
if [ "$klayout" -eq 0 ]; then
    echo "missing tool: the klayout Python module (set PYTHON_EXE to a Python that has it)"
    missing=1
fi

# SKY130 kit
if [ -z "${PDK_ROOT:-}" ]; then
    echo "missing kit: PDK_ROOT is not set (sky130A is looked up under it)"
    missing=1
elif [ ! -f "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" ]; then
    echo "missing kit: sky130A is not under PDK_ROOT ($PDK_ROOT)"
    missing=1
fi

exit "$missing"
