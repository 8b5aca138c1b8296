import sys

from sections import main

if __name__ == "__main__":
    main("biquad_hq", sys.argv)
