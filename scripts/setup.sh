#!/usr/bin/env bash
# Install what jolatch uses
set -euo pipefail

python=${PYTHON:-python3}

# Install the Debian packages the Makefile and the fault runs use
missing=()
for command in make patch rsync; do
  command -v "$command" >/dev/null || missing+=("$command")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: apt-get install ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Install the Python packages the project imports
if ! "$python" -c "import klayout.db, liberty.types, numpy, pytest" 2>/dev/null; then
  echo "setup: pip install klayout liberty-parser numpy pytest"
  "$python" -m pip install --quiet --disable-pip-version-check klayout liberty-parser numpy pytest
fi

# Check the tools of the machine that the flow and sign-off need
for tool in ngspice klayout magic netgen iverilog vvp openroad sta yosys signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not on PATH; install it before running make test" >&2
    exit 1
  fi
done
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2" ]; then
  echo "setup: PDK_ROOT must point at a folder that holds ihp-sg13g2" >&2
  exit 1
fi
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
  echo "setup: FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts" >&2
  exit 1
fi
echo "setup: done"
