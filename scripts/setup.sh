#!/usr/bin/env bash
# Tools and Python packages that the build and the tests use; installs only what is missing.
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive

missing=()
for tool in ngspice yosys iverilog; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q
  apt-get install -y -q "${missing[@]}"
fi

python=${PYTHON:-python3}
if ! "$python" -c 'import gdstk, numpy, pytest' 2>/dev/null; then
  "$python" -m pip install -q --disable-pip-version-check pytest numpy gdstk
fi
command -v signoff >/dev/null || { echo "setup: signoff, the sign-off command, is not on the PATH" >&2; exit 1; }
