# ----------------------------------------------------------------
# trimcode.py  writes the nominal trim code as deck parameters
# ----------------------------------------------------------------
import json
import sys
from pathlib import Path

BITS = 5


def parameters(code):
    if not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {2 ** BITS - 1}")
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in reversed(range(BITS)))
    return (
        "* ----------------------------------------------------------------\n"
        "* trim_nominal.sp  nominal trim code, written by tools/trimcode.py\n"
        "* ----------------------------------------------------------------\n"
        f"* code {code:0{BITS}b}, from tools/nominal_trim.json\n"
        f".param {bits}\n"
    )


def main(argv):
    source, target = map(Path, argv)
    code = json.loads(source.read_text()).get("code")
    target.write_text(parameters(code))


if __name__ == "__main__":
    main(sys.argv[1:])
