"""Stand-in for the compiled loop model that fails in one chosen way."""

import sys

mode = sys.argv[1]
arguments = dict(word[1:].split("=", 1) for word in sys.argv[2:] if word.startswith("+") and "=" in word)
samples = int(arguments["samples"])

# write the bitstream, short or garbled on request
if mode != "no_bits":
    count = samples - 1 if mode == "short_bits" else samples
    lines = ["+1", "-1"] * (count // 2) + ["+1"] * (count % 2)
    if mode == "garbled_bits":
        lines[3] = "0.5x"
    with open(arguments["bits"], "w") as output:
        output.write("\n".join(lines) + "\n")

# report the peaks
if mode == "crash":
    print("FATAL: ctdsm_model.sv:1: stand-in crash")
    sys.exit(1)
if mode != "no_peaks":
    print("x1_peak = 4.0e-01")
    print("x2_peak = " + ("nan" if mode == "nan_peak" else "3.0e-01"))
