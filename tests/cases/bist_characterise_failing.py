import sys

sys.exit("block simulation failed")
