import sys

from . import build_all

if __name__ == "__main__":
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build"
    for name, result in build_all(outdir).items():
        print(f"{name}: {result}")
