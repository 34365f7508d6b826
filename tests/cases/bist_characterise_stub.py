import os
import sys

if len(sys.argv) != 3 or sys.argv[1] != "characterise":
    sys.exit("usage: python3 -m weyline_model characterise OUTDIR")
os.makedirs(sys.argv[2], exist_ok=True)
with open(os.path.join(sys.argv[2], "weyline_params.svh"), "w") as handle:
    handle.write("// parameters for tests of the self-test benches\n")
    handle.write(f"vdd_characterised = {os.environ.get('BIST_TEST_SUPPLY', '1.8')};\n")
