#!/usr/bin/env python3
# Extracted core with the non-quasi-static switch on its long signal-path devices

import re
import sys
from pathlib import Path

SIGNAL_NETS = {"in", "outa", "outb", "outd", "hitb", "xamp_s1", "xamp_d", "xamp_m", "xamp_n3a", "xamp_n3b",
               "xamp_n3c", "xgain2_x", "xgain2_s12", "xdisc_n15", "xdisc_nh"}
LENGTH = re.compile(r"\bl=([0-9.]+)u\b")


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines, switched = [], 0
    for line in source.read_text().splitlines():
        fields = line.split()

        # Switch on rfmode where a terminal is on the signal path and the channel is longer than 2 um
        if fields and fields[0].upper().startswith("X") and "sg13_lv_" in line:
            length = LENGTH.search(line)
            if length is None:
                sys.exit(f"extracted_nqs: no length on {fields[0]}")
            if float(length[1]) > 2 and SIGNAL_NETS & set(fields[1:4]):
                line += " rfmode={nqs}"
                switched += 1
        lines.append(line)

    if switched == 0:
        sys.exit(f"extracted_nqs: no long signal-path device found in {source}")
    target.write_text("\n".join(lines) + "\n")
    print(f"extracted_nqs: rfmode switch on {switched} devices, written to {target}")


if __name__ == "__main__":
    main()
