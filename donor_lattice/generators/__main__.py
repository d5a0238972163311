import argparse
import sys
from pathlib import Path

from donor_lattice import design as design_file
from donor_lattice import body_bias as body_bias_file
from donor_lattice import line as line_file
from donor_lattice.generators import line, pixel


def main():
    parser = argparse.ArgumentParser(prog="python -m donor_lattice.generators")
    parser.add_argument("folder", type=Path, help="folder that receives the netlists")
    parser.add_argument("--design", type=Path, default=design_file.REPOSITORY / "design" / "pixel.toml")
    parser.add_argument("--line", type=Path, default=design_file.REPOSITORY / "design" / "line.toml")
    parser.add_argument("--body-bias", type=Path, default=design_file.REPOSITORY / "design" / "body_bias.toml")
    parser.add_argument("--plain", metavar="REASON",
                        help="write the plain SPICE netlists without trying hdl21, and print REASON")
    arguments = parser.parse_args()

    try:
        design = design_file.load(arguments.design)
        line_design = line_file.load(arguments.line)
        cell = body_bias_file.load(arguments.body_bias)
        line.build(design, line_design, cell, arguments.folder, plain=arguments.plain)
    except (design_file.DesignError, pixel.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
