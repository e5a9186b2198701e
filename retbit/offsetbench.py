"""Offset bench: the amplifier's offset search with PRE_b rising at the macro's own time before SAE
at the corner, under signoff as a command bench."""

import pathlib
import sys

from retbit.modelbench import BenchError, environment, kit_root, need, pre_lead_ns, run_deck, subcircuits


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    lead = pre_lead_ns(environment("SIGNOFF_CORNER"))
    cells = subcircuits(pathlib.Path(netlist).read_text())
    figures = run_deck("offset", "benches/offset.sp", folder, header, netlist, cells, kit_root(header),
                       {"pre_lead": f"{lead}n"})
    (offset,) = need(figures, "offset", "offset_mv")
    print(f"pre_lead_ns = {lead}")
    print(f"offset_mv = {offset:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
