#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# robust.sh  whole-circuit decks at one corner over excitation phases
# ----------------------------------------------------------------------------
# Usage: benches/robust.sh CORNER OUTDIR [THETA ...]
# Runs every whole-circuit deck at CORNER with the bench excitation started at
# each THETA (degrees; the decks use 25), tracking at dc 0.25, 0.5 and 0.75,
# at most JOBS runs at a time, and writes OUTDIR/table.md. It exits non-zero
# when a run stopped early or printed no figure.
set -u
corner=$1
out=$2
shift 2
thetas=("$@")
[ ${#thetas[@]} -gt 0 ] || thetas=(25 115 205)
jobs=${JOBS:-8}
decks=(tracking testmode power startup function_long)

# the post line of a bench in the sign-off or the long-run configuration
post_of() {
  awk -v name="\"$1\"" '
    /^\[\[bench\]\]/ { inside = 0 }
    $1 == "name" && $3 == name { inside = 1 }
    inside && $1 == "post" { print; exit }
  ' signoff/elebpsd.toml benches/long.toml
}

mkdir -p "$out"
config="$out/robust.toml"
printf 'include = "signoff/elebpsd.toml"\nname    = "robust"\n' > "$config"

# deck copies with the excitation phase changed
for theta in "${thetas[@]}"; do
  sed "s/^\.param theta_deg = 25$/.param theta_deg = $theta/" benches/sensor.spice \
    > "$out/sensor_$theta.spice"
  grep -q "^\.param theta_deg = $theta$" "$out/sensor_$theta.spice" || {
    echo "robust.sh: no theta_deg line in benches/sensor.spice" >&2; exit 2; }
  for deck in "${decks[@]}"; do
    sed "s#\$ROOT/benches/sensor.spice#\$ROOT/$out/sensor_$theta.spice#" "benches/$deck.sp" \
      > "$out/${deck}_$theta.sp"
    printf '\n[[bench]]\nname    = "%s_%s"\ndeck    = "%s/%s_%s.sp"\nminutes = 240\n' \
      "$deck" "$theta" "$out" "$deck" "$theta" >> "$config"
    post_of "$deck" >> "$config"
  done
done

# runs
run() {
  local bench=$1 at=$2 folder=$3
  signoff sim "$config" "$bench" --corner "$corner" --samples 0 ${at:+--at "$at"} \
    --out "$folder" > "$folder.log" 2>&1
}
for theta in "${thetas[@]}"; do
  for deck in "${decks[@]}"; do
    if [ "$deck" = tracking ]; then
      for dc in 0.25 0.5 0.75; do
        while [ "$(jobs -r | wc -l)" -ge "$jobs" ]; do sleep 5; done
        run "${deck}_$theta" "dc=$dc" "$out/${deck}_${theta}_dc$dc" &
      done
    else
      while [ "$(jobs -r | wc -l)" -ge "$jobs" ]; do sleep 5; done
      run "${deck}_$theta" "" "$out/${deck}_${theta}" &
    fi
  done
done
wait

# table
status=0
{
  echo "| deck | theta (deg) | corner | result | Newton iterations |"
  echo "|---|---|---|---|---|"
  for log in $(find "$out" -name run.log | sort); do
    name=${log#$out/}
    name=${name%%/*}
    iterations=$(grep -Eo 'Total iterations = [0-9]+' "$log" | grep -Eo '[0-9]+$' || true)
    stop=$(grep -Eo 'Timestep too small; time = [0-9.e+-]+' "$log" | grep -Eo '[0-9.e+-]+$' || true)
    if [ -n "$stop" ]; then
      result="stopped at $stop s"
      status=1
    elif grep -q 'run stopped at' "$log"; then
      result="stopped early"
      status=1
    elif ! cat "$log" "$(dirname "$log")/post.log" 2>/dev/null \
        | grep -Eq '^[a-z_0-9]+ = [-0-9.e+]+$'; then
      result="no figure"
      status=1
    else
      result="to the end"
    fi
    theta=$(echo "$name" | sed -E 's/^[a-z_]+_([0-9]+).*/\1/')
    echo "| $name | $theta | $corner | $result | ${iterations:-none} |"
  done
} > "$out/table.md"
cat "$out/table.md"
exit $status
