#!/bin/sh
# Run the amplifier loop bench at the project's corners, from the worktree root
set -e
root=$(pwd)
out=${OUT:-build/amp_corners}
mkdir -p "$out"
cp .spiceinit.example "$out/.spiceinit"
echo "setcs sourcepath = ( \$sourcepath $root )" >> "$out/.spiceinit"

for corner in ${CORNERS:-tt ss_cold ss_hot ff_hot}; do
  case $corner in
    tt) lib=mos_tt; vdd=1.2; temp=27 ;;
    ss_cold) lib=mos_ss; vdd=1.08; temp=0 ;;
    ss_hot) lib=mos_ss; vdd=1.08; temp=70 ;;
    ff_hot) lib=mos_ff; vdd=1.32; temp=70 ;;
  esac
  mkdir -p "$out/$corner"
  cp "$out/.spiceinit" "$out/$corner/"
  sed -e "s/^.lib cornerMOSlv.lib mos_tt/.lib cornerMOSlv.lib $lib/" -e "s/^.temp 27/.temp $temp/" \
      -e "s/^.param vdd=1.2 /.param vdd=$vdd /" -e "s#\.include cells/#.include $root/cells/#" \
      -e "s#\.include benches/#.include $root/benches/#" ${EXTRA:+-e "$EXTRA"} \
      benches/blocks/amp_loop.sp > "$out/$corner/run.sp"
  echo "amp_corners: $corner"
  (cd "$out/$corner" && ngspice -b run.sp > log.txt 2>&1) || echo "amp_corners: $corner failed"
  grep -E '^[a-z0-9_]+ = ' "$out/$corner/log.txt" | sed "s/^/$corner /"
done
