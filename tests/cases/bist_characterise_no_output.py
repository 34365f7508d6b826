import sys

if len(sys.argv) != 3 or sys.argv[1] != "characterise":
    sys.exit("usage: python3 -m weyline_model characterise OUTDIR")
