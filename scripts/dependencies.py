import sys
import tomllib

with open(sys.argv[1], "rb") as handle:
    print(" ".join(tomllib.load(handle)["project"]["dependencies"]))
