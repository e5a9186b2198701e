"""Model bench: the model's parameters from block simulations, the model in Icarus, and the
access time of the whole macro on the extracted column, under signoff as a command bench."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from retbit import readback, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# nets of one column whose extracted wire the row and sense decks take
WIRES = ("w15", "f15", "rwl", "pre_b", "wden", "sae", "bl", "rbl")

# model parameters, in the order of the parameter file
PARAMETERS = ("vdd_v", "t_decode_ns", "i_cell_ua", "i_ref_ua", "c_bl_ff", "t_trip_ns", "t_wl_off_ns",
              "t_sae_ns", "offset_mv", "t_resolve_ns", "t_q_ns", "t_write_ns")


class BenchError(RuntimeError):
    pass


# time from PRE_b rising to SAE rising in the whole macro's reads at each corner, least over the
# reads of the access bench (sae_after_pre_ps); the bleed stops at PRE_b and the pair drains then
# recover for this long before the decision
PRE_LEAD_NS = {"tt": 0.86, "ss_cold": 1.36, "ff_hot": 0.65, "sf_cold": 1.08, "fs_hot": 1.14}


def pre_lead_ns(corner):
    if corner not in PRE_LEAD_NS:
        raise BenchError(f"no PRE_b to SAE time for the corner {corner}")
    return PRE_LEAD_NS[corner]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def subcircuits(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", netlist, flags=re.MULTILINE | re.IGNORECASE))


def column_wires(netlist):
    """Total extracted capacitance on each net of WIRES in the column, in farads."""
    body = re.search(r"^\.subckt\s+column\b.*?^\.ends", netlist, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise BenchError("the netlist holds no column")
    totals = dict.fromkeys(WIRES, 0.0)
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        farads = spice_number(fields[3])
        for net in fields[1:3]:
            if net in totals:
                totals[net] += farads
    missing = [net for net, total in totals.items() if total <= 0]
    if missing:
        raise BenchError(f"no extracted capacitance on {', '.join(missing)}")
    return totals


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if match is None:
        raise BenchError(f"unreadable value {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def kit_root(header):
    """The kit's folder, from the model libraries that the corner's header loads."""
    match = re.search(r"^\.lib\s+(\S+)/libs\.tech/ngspice/models/", pathlib.Path(header).read_text(),
                      flags=re.MULTILINE)
    if match is None:
        raise BenchError(f"{header} loads no model library of the kit")
    return pathlib.Path(match.group(1))


def flat_names(line):
    """Nets inside the extracted column are flat: xcol.xcells.x5.qb becomes xcol.xcells_x5_qb."""
    return re.sub(r"(\bxcol\w*\.)(\w+(?:\.\w+)+)", lambda m: m.group(1) + m.group(2).replace(".", "_"), line)


def compose(deck, header, netlist, cells, kit, values=None):
    """The deck under the corner's header and the signoff netlist, with the deck's own copies
    of the netlist's cells dropped and its .param values replaced by `values`."""
    values = dict(values or {})
    lines = deck.read_text().splitlines()
    title, body = lines[0], []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+cells/(\w+)\.sp\s*$", line)
        if include and include.group(1) in cells:
            continue
        param = re.match(r"^\.param\s+(\w+)\s*=", line)
        if param and param.group(1) in values:
            line = f".param {param.group(1)} = {values.pop(param.group(1))}"
        body.append(flat_names(line) if "column" in cells else line)
    if values:
        raise BenchError(f"{deck}: no .param for {', '.join(values)}")
    stdcells = kit / STDCELLS
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {stdcells}"] + body) + "\n"


def run_deck(name, deck, folder, header, netlist, cells, kit, values=None):
    path = folder / f"{name}.sp"
    path.write_text(compose(ROOT / deck, header, netlist, cells, kit, values))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, flags=re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{deck} failed, see {log}")
    return printed_figures(text, deck)


def printed_figures(text, source):
    """Every 'name = number' line of a log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"{source}: unreadable figure in '{line}'") from error
    return figures


def need(figures, deck, *names):
    missing = [name for name in names if name not in figures or not np.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def transistor_access(folder, vdd):
    cycles = stimulus.model_access()
    memory = stimulus.MODEL_ACCESS_MEMORY
    time, waves = readback.read_q(folder / "q.txt")
    errors = readback.bit_errors(time, waves, cycles, vdd, memory=memory)
    access = readback.access_time(time, waves, stimulus.MODEL_ACCESS_CYCLE, vdd)
    sae_time, bl, rbl = readback.read_sae(folder / "sae.txt")
    margins = readback.sense_margins(sae_time, bl, rbl, cycles, memory=memory)
    return access, margins[-1].min(), errors


def run_model(folder, parameters):
    params = folder / "model.params"
    params.write_text("".join(f"{name} {parameters[name]:.6g}\n" for name in PARAMETERS))
    binary = folder / "model_access.vvp"
    sources = [str(ROOT / "benches/model/access_tb.sv"), str(ROOT / "model/retbit_model.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], capture_output=True, text=True)
    (folder / "model.log").write_text(simulated.stdout + simulated.stderr)
    # vvp reports some run-time errors and goes on with exit status 0
    if simulated.returncode != 0 or re.search(r"\b(ERROR|FATAL)\b|error:", simulated.stdout + simulated.stderr):
        raise BenchError(f"the model run failed, see {folder / 'model.log'}")
    figures = printed_figures(simulated.stdout, "the model run")
    (errors,) = need(figures, "the model run", "model_read_errors")
    if errors:
        raise BenchError(f"the model read {errors:.0f} bits wrong, see {folder / 'model.log'}")
    (access,) = need(figures, "the model run", "t_access_model_ns")
    return access, errors


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = pathlib.Path(netlist_path).read_text()
    cells = subcircuits(netlist)
    wires = column_wires(netlist)
    kit = kit_root(header)

    def deck(name, path, values=None):
        return run_deck(name, path, folder, header, netlist_path, cells, kit, values)

    # row path: decode, replica trip, row close, sae and write end
    row = deck("row", "benches/model/row.sp", {
        "wire_w": f"{wires['w15'] * 1e15:.3f}f", "wire_f": f"{wires['f15'] * 1e15:.3f}f",
        "wire_rwl": f"{wires['rwl'] * 1e15:.3f}f", "wire_pre_b": f"{wires['pre_b'] * 1e15:.3f}f",
        "wire_wden": f"{wires['wden'] * 1e15:.3f}f", "wire_sae": f"{wires['sae'] * 1e15:.3f}f"})
    t_decode, t_trip, t_wl_off, t_sae, t_sae_edge, t_w_edge, t_write = need(
        row, "row", "t_decode_ns", "t_trip_ns", "t_wl_off_ns", "t_sae_ns", "t_sae_edge_ns", "t_w_edge_ns",
        "t_write_ns")
    open_ns = t_trip + t_wl_off

    # bitline capacitance from a discharge of the extracted column
    column = deck("column", "benches/column.sp")
    c_bl, c_rbl, column_errors = need(column, "column", "bl_ff", "rbl_ff", "column_errors")
    if column_errors:
        raise BenchError("the column bench read back wrong data")

    # mean read currents over a pulse of the row path's width on a line of that capacitance
    cell = deck("cell", "benches/model/cell.sp", {
        "pulse": f"{open_ns:.4f}n", "edge": f"{t_w_edge:.4f}n", "line": f"{c_bl:.3f}f"})
    i_cell, i_ref = need(cell, "cell", "i_cell_ua", "i_ref_ua")
    lead = pre_lead_ns(environment("SIGNOFF_CORNER"))
    (offset,) = need(deck("offset", "benches/offset.sp", {"pre_lead": f"{lead}n"}), "offset", "offset_mv")

    # amplifier and latch at the line levels that the model's equations give
    drop_cell = i_cell * 1e-6 * open_ns * 1e-9 / (c_bl * 1e-15)
    drop_ref = i_ref * 1e-6 * open_ns * 1e-9 / (c_bl * 1e-15)
    sense = deck("sense", "benches/model/sense.sp", {
        "drop_cell": f"{drop_cell:.4f}", "drop_ref": f"{drop_ref:.4f}",
        "sae_edge": f"{t_sae_edge / 0.8:.4f}n",
        "wire_bl": f"{wires['bl'] * 1e15:.3f}f", "wire_rbl": f"{wires['rbl'] * 1e15:.3f}f"})
    t_resolve, t_q = need(sense, "sense", "t_resolve_ns", "t_q_ns")

    parameters = {"vdd_v": vdd, "t_decode_ns": t_decode, "i_cell_ua": i_cell, "i_ref_ua": i_ref,
                  "c_bl_ff": c_bl, "t_trip_ns": t_trip, "t_wl_off_ns": t_wl_off, "t_sae_ns": t_sae,
                  "offset_mv": offset, "t_resolve_ns": t_resolve, "t_q_ns": t_q, "t_write_ns": t_write}
    t_model, model_errors = run_model(folder, parameters)

    # the whole macro on the extracted column
    deck("macro", "benches/model/macro.sp")
    t_access, differential, macro_errors = transistor_access(folder, vdd)

    model_differential = min(drop_cell - drop_ref, drop_ref) * 1e3
    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.4g}")
    print(f"c_rbl_ff = {c_rbl:.4g}")
    print(f"ref_ratio = {i_ref / i_cell:.4f}")
    print(f"differential_model_mv = {model_differential:.1f}")
    print(f"differential_mv = {differential * 1e3:.1f}")
    print(f"model_read_errors = {model_errors:.0f}")
    print(f"bit_errors = {macro_errors}")
    print(f"t_access_model_ns = {t_model:.3f}")
    print(f"t_access_ns = {t_access * 1e9:.3f}")
    print(f"access_error_pct = {abs(t_model - t_access * 1e9) / (t_access * 1e9) * 100:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, readback.WaveError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
