#!/bin/sh
# Trip spread of stage 2 and the discriminator over mismatch seeds.
# Run from a folder holding .spiceinit and links to cells/ and benches/.
# usage: stage2_mismatch.sh FIRST_SEED COUNT
first=${1:-1}
count=${2:-20}
seed=$first
last=$((first + count - 1))
while [ $seed -le $last ]; do
  echo "seed $seed" >&2
  sed "s/seed=1\$/seed=$seed/" benches/blocks/stage2_mismatch.sp > stage2_mismatch_seed.sp
  ngspice -b stage2_mismatch_seed.sp 2>&1 | grep "^result" | sed "s/^result/seed $seed:/"
  seed=$((seed + 1))
done
