#!/usr/bin/env bash
# Time a 20 ns slice of the whole-loop deck at one corner (default: the slow one).
set -euo pipefail
corner="${1:-ss_125C_1v71}"
LOOP_LOCK_SLICE_NS=20 signoff sim signoff/deltank.toml loop_lock --corner "$corner"
