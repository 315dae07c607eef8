#!/usr/bin/env bash
# Remake the small test table with the same sweep that builds the full tables
set -euo pipefail
cd "$(dirname "$0")/../../.."
PYTHONPATH=src "${PY:-.venv/bin/python}" -m haytail.gmid.sweep tt \
    --grid tests/cases/gmid_small/grid.toml --out tests/cases/gmid_small/tt.npz \
    --workdir build/gmid_small/run_tt
