#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}

missing=()
for tool in ngspice klayout magic netgen yosys iverilog; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]} from Debian"
  apt-get update -qq
  for tool in "${missing[@]}"; do
    case "$tool" in
      netgen) apt-get install -y -qq netgen-lvs ;;
      *) apt-get install -y -qq "$tool" ;;
    esac
  done
fi

# the project's own package, editable, with what it imports: NumPy and Matplotlib, klayout for the generators,
# pytest for the tests; pip builds it with setuptools and wheel, the build system that pyproject.toml names
"$PYTHON" -m pip install --quiet --disable-pip-version-check --editable '.[layout,test]'

fail=0
command -v signoff >/dev/null || { echo "setup: signoff is not on PATH (the machine's sign-off command)"; fail=1; }
command -v openroad >/dev/null || { echo "setup: openroad is not on PATH (no Debian package serves it)"; fail=1; }
flow=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow/Makefile" ] || { echo "setup: OpenROAD-flow-scripts not found at $flow (set FLOW_HOME)"; fail=1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: PDK_ROOT must name the folder that holds sky130A"; fail=1
fi
command -v dldo-sizer >/dev/null || { echo "setup: dldo-sizer is not on PATH after the install"; fail=1; }
exit $fail
