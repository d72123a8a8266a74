#!/usr/bin/env bash
# ==============================================================================
# signoff_all.sh: every configuration, two lanes on every core
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

LANE1=${LANE1:-signoff/lockstrap.toml}
LANE2=${LANE2:-signoff/lockstrap3.toml}
SMALL_JOBS=${SMALL_JOBS:-2}
OUT=build/ci
mkdir -p "$OUT"

small=()
for c in signoff/*.toml; do
  case "$c" in "$LANE1"|"$LANE2"|*.limits.toml) continue ;; esac
  small+=("$c")
done

# ---- one configuration: its log printed whole once it ends ------------------
one() {
  local c=$1; shift
  local n; n=$(basename "$c" .toml)
  rm -f "$OUT/$n.rc"
  signoff run "$c" "$@" > "$OUT/$n.log" 2>&1
  echo $? > "$OUT/$n.rc"
  {
    flock 9
    echo "== signoff run $c $* (exit $(cat "$OUT/$n.rc"))"
    cat "$OUT/$n.log"
  } 9> "$OUT/print.lock"
}

# ---- the two lanes -------------------------------------------------------------
# lane 1: two-pin decoder from the start
one "$LANE1" &
lane1=$!
# lane 2: small ones side by side, then three-pin decoder
(
  for c in "${small[@]}"; do one "$c" -j "$SMALL_JOBS" & done
  wait
  one "$LANE2"
) &
lane2=$!
wait "$lane1" "$lane2"

# ---- verdict -------------------------------------------------------------------
# a failed configuration's failed checks again, since CI may keep only the tail
failed_checks() {
  awk '/^(FAIL|ERROR) /            { on = 1 }
       /^[^ ]/ && !/^(FAIL|ERROR) / { on = 0 }
                                    { last = $0; shown = on }
       on                           { print }
       END                          { if (!shown) print last }' "$1"
}

rc=0
for c in "${small[@]}" "$LANE2" "$LANE1"; do
  n=$(basename "$c" .toml)
  if [ "$(cat "$OUT/$n.rc" 2>/dev/null)" != 0 ]; then
    echo "signoff_all: $c did not pass (exit $(cat "$OUT/$n.rc" 2>/dev/null || echo none))"
    if [ -s "$OUT/$n.log" ]; then
      failed_checks "$OUT/$n.log" | sed 's/^/  /'
    else
      echo "  no log in $OUT/$n.log"
    fi
    rc=1
  fi
done
exit $rc
