#!/usr/bin/env bash
# Remake the tt_27 log of the hand-sizing deck with the runner that make hand-sizing uses
set -euo pipefail
cd "$(dirname "$0")/../../.."
PYTHONPATH=src "${PY:-.venv/bin/python}" -m haytail.hand run tt_27 --out build/hand_sizing_case/tt_27.json
cp build/hand_sizing_case/tt_27/run.log tests/cases/hand_sizing/tt_27.txt
