"""Command line: python -m guardref <command> --kit <kit>.  `make help` lists what make runs."""
from __future__ import annotations

import argparse
import sys

from . import GuardrefError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="guardref", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, help_ in (("extract", "device parameters (VT, kp, n, body effect) over corners and temperature"),
                        ("size", "hand-analysis sizing of T1..T8; writes build/<kit>/vref/sizing/vref.spice"),
                        ("confirm", "tt/27 C benches against the hand analysis; writes the report"),
                        ("feasibility", "corner figures and model fronts behind the spec revisions"),
                        ("kitinfo", "what the project reads from a kit")):
        p = sub.add_parser(name, help=help_)
        p.add_argument("--kit", default="sky130")
        if name == "confirm":
            p.add_argument("--netlist", help="netlist to check (default: designs/vref/<kit>/vref.spice)")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "kitinfo":
            from .kits import load_kit
            kit = load_kit(args.kit)
            print(f"{kit.name}: models {kit.model_lib}\n  corners {kit.process_corners}, mismatch "
                  f"{kit.mismatch_corner()}\n  devices {kit.model('nmos')}, {kit.model('pmos')}; "
                  f"VDD {kit.vdd_nominal} V")
        elif args.cmd == "extract":
            from .flows import extract_flow
            extract_flow(args.kit)
        elif args.cmd == "size":
            from .flows import size_flow
            size_flow(args.kit)
        elif args.cmd == "feasibility":
            from .flows import feasibility_flow
            feasibility_flow(args.kit)
        elif args.cmd == "confirm":
            from .flows import confirm_flow
            if not confirm_flow(args.kit, args.netlist):
                return 1
    except GuardrefError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
