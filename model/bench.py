#!/usr/bin/env python3
# ==============================================================================
# bench.py  Retention bit Pfail from the extracted bitcell
# ==============================================================================

import csv
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

# one BLAS thread, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import aging  # noqa: E402
import decks  # noqa: E402
import netlist  # noqa: E402
import procedure  # noqa: E402
from netlist import DEVICES  # noqa: E402

VGND_GRID   = np.round(np.arange(0.10, 0.851, 0.05), 3)
COLD_C      = 0.0
YEARS       = np.logspace(-2, 1, 13)
CELL_FILE   = "model_cell.spice"
SEARCH_RUNS = 2
CURVE_BIASES = (0.2, 0.3, 0.4)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number") from None
    return header, cells, pathlib.Path(os.environ["SIGNOFF_DIR"]), temperature, vdd


def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


class Printer:
    def __init__(self):
        self.lines = []

    def __call__(self, name, value, digits=".2f"):
        if not np.isfinite(value):
            raise BenchError(f"{name} = {value}: not finite")
        self.lines.append(f"{name} = {value:{digits}}")

    def text(self, name, text):
        self.lines.append(f"{name} = {text}")


def check_brackets(result, temperature):
    if not result["brackets"]:
        raise BenchError(f"ngspice margins at 0.9, 1.0 and 1.1 times the final MPFP at "
                         f"{1000 * result['vgnd']:.1f} mV, {temperature:g} C, are "
                         + ", ".join(f"{value:.2f}" for value in result["simulated"])
                         + " mV, not positive to negative")


# ------------------------------------------------------------------------------
# One temperature
# ------------------------------------------------------------------------------

class TemperatureRun:
    """Array operating point, bias grid and the MPFP procedure at one temperature."""

    def __init__(self, folder, header, cells, temperature, vdd, shifts, record):
        self.folder = folder
        self.header = header
        self.cells = cells
        self.temperature = temperature
        self.vdd = vdd
        self.shifts = shifts
        self.record = record
        self.label = f"t{temperature:g}"
        self.points = {}

    def evaluate(self, tag, cases):
        named = [(f"{self.label}_{name}", vgnd, shifted) for name, vgnd, shifted in cases]
        found = decks.butterflies(self.folder, f"{self.label}_{tag}", self.header, CELL_FILE,
                                  self.temperature, "hold", named)
        lobes = {}
        for (name, vgnd, shifted), (full_name, _, _) in zip(cases, named):
            lobes[name] = found[full_name]
            self.record.append([self.temperature, name, f"{1000 * vgnd:.3f}"]
                               + [f"{shifted[device]:.3f}" for device in DEVICES]
                               + [f"{value:.3f}" for value in lobes[name]])
        return lobes

    def procedure_at(self, tag, bias, linear=None):
        """Full procedure at one bias, linearised at zero shift unless given."""
        if linear is None:
            cases = procedure.difference_cases(tag, bias, np.zeros(len(DEVICES)))
            linear = procedure.sensitivities(self.evaluate(tag, cases), tag)
        result = procedure.at_bias(self.evaluate, tag, bias, self.shifts, *linear)
        check_brackets(result, self.temperature)
        self.points[tag] = result
        return result

    def run(self):
        self.settled, self.current, self.separation = decks.array_point(
            self.folder, self.header, self.cells, self.temperature)
        self.held = decks.holds(self.vdd, self.settled, self.separation)

        # grid and settled bias, linearised at zero shift; an array that lost a
        # value has no margin at its settled bias to take
        self.biases = sorted(set(float(bias) for bias in VGND_GRID)
                             | ({self.settled} if self.held else set()))
        cases = []
        for index, bias in enumerate(self.biases):
            cases += procedure.difference_cases(f"g{index}", bias, np.zeros(len(DEVICES)))
        lobes = self.evaluate("grid", cases)
        self.grid = []
        for index, bias in enumerate(self.biases):
            margin, slopes = procedure.sensitivities(lobes, f"g{index}")
            beta, _, _ = procedure.first_estimate(self.shifts, margin, slopes)
            self.grid.append((bias, margin, slopes, beta))

        betas = [beta for _, _, _, beta in self.grid]
        self.target = procedure.crossing(self.biases, betas)

        # The full procedure runs at a settled bias below the 1e-9 bias. Above
        # it Pfail exceeds 1e-9 whatever the search would give, and the shifts
        # there close both lobes, so the first estimate is printed instead.
        self.at_settled = None
        self.settled_grid = self.grid[self.biases.index(self.settled)] if self.held else None
        below = self.held and self.settled < self.target
        if below:
            procedure.check_monotone(self.biases, betas, self.settled, self.target)
        self.at_target = self.procedure_at("x", self.target)
        if below:
            self.at_settled = self.procedure_at("s", self.settled, self.settled_grid[1:3])
        return self

    def settled_beta(self):
        """Beta at the settled bias (final MPFP, or first estimate above the 1e-9 bias).

        None where the array lost a value.
        """
        if not self.held:
            return None
        if self.at_settled is None:
            return self.settled_grid[3]
        return self.at_settled["beta"]

    def pfail_text(self):
        """Bit Pfail at the settled bias: 1 where the unshifted array lost a value."""
        beta = self.settled_beta()
        return "1" if beta is None else procedure.pfail_text(beta)

    def note(self):
        """Where the settled Pfail does not come from the final MPFP, why (text)."""
        where = f"at {self.temperature:g} C the array settles to VGND {1000 * self.settled:.1f} mV"
        if not self.held:
            return (f"{where} and a cell keeps only {1000 * self.separation:.1f} mV of "
                    f"{1000 * (self.vdd - self.settled):.1f} mV: Pfail 1")
        if self.at_settled is None:
            return (f"{where}, above the {1000 * self.target:.1f} mV 1e-9 bias: "
                    f"Pfail from the first estimate")
        return None

    def curve(self):
        """Full procedure at CURVE_BIASES, for the datasheet curve."""
        for bias in CURVE_BIASES:
            index = self.biases.index(bias)
            self.procedure_at(f"c{round(1000 * bias)}", bias, self.grid[index][1:3])

    def final_target(self):
        """VGND where the final beta falls through the target, by a short search.

        Each guess takes the first-estimate curve less its error, interpolated
        between the biases where the full procedure has run.
        """
        grid_biases = np.array(self.biases)
        grid_betas = np.array([beta for _, _, _, beta in self.grid])
        fine = np.linspace(grid_biases[0], grid_biases[-1], 2001)
        first = np.interp(fine, grid_biases, grid_betas)

        for run in range(SEARCH_RUNS):
            known = sorted((result["vgnd"], result["beta_first"], result["beta"])
                           for result in self.points.values())
            vgnds = np.array([point[0] for point in known])
            error = np.array([point[1] - point[2] for point in known])
            guess = procedure.crossing(fine, first - np.interp(fine, vgnds, error))
            self.procedure_at(f"f{run}", guess)

        known = sorted((result["vgnd"], result["beta"]) for result in self.points.values())
        return procedure.crossing([point[0] for point in known], [point[1] for point in known])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    header, cells, folder, temperature, vdd = environment()
    decks.prepare(folder)
    devices, shifted = netlist.read_cell(cells)
    (folder / CELL_FILE).write_text("\n".join(shifted) + "\n")
    shifts = procedure.cell_shifts(devices)
    record = []

    # read margin of the fresh cell
    read_cases = procedure.difference_cases("read", 0.0, np.zeros(len(DEVICES)))
    lobes = decks.butterflies(folder, "read", header, CELL_FILE, temperature, "read", read_cases)
    read_snm = min(lobes["read_c"])
    _, read_slopes = procedure.sensitivities(lobes, "read")

    hot = TemperatureRun(folder, header, cells, temperature, vdd, shifts, record).run()
    # the search needs a full-procedure point below the target: the settled
    # bias, or the datasheet curve's biases where the array lost a value there
    if hot.at_settled is not None:
        target_final = hot.final_target()
        hot.curve()
        finals = sorted((result["vgnd"], result["beta"]) for result in hot.points.values())
        procedure.check_monotone([point[0] for point in finals], [point[1] for point in finals],
                                 hot.settled, hot.target)
    else:
        hot.curve()
        target_final = hot.final_target()
    cold = TemperatureRun(folder, header, cells, COLD_C, vdd, shifts, record).run()

    # lifetime at the settled bias and the full procedure's point nearest to 1e-9
    near_target = min(hot.points.values(), key=lambda result: abs(result["vgnd"] - target_final))
    lifetimes = [("settled", hot.at_settled)] if hot.at_settled is not None else []
    years_rows = []
    for bias, result in lifetimes + [("1e-9", near_target)]:
        for years in YEARS:
            scale = aging.defect_scale(years)
            beta = procedure.beta_of(procedure.cell_shifts(devices, scale), result)
            years_rows.append([temperature, bias, f"{1000 * result['vgnd']:.2f}", f"{years:.4g}",
                               f"{scale:.5f}", f"{beta:.4f}", procedure.pfail_text(beta)])

    # ------------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------------

    out = Printer()
    out.text("pfail", hot.pfail_text())
    if hot.held:
        out("beta", hot.settled_beta(), ".3f")
    if hot.at_settled is not None:
        # all six devices aged, from the re-linearised modes at the settled bias
        beta_all_aged = procedure.beta_of(procedure.cell_shifts(devices, aged=DEVICES),
                                          hot.at_settled)
        out.text("pfail_all_aged", procedure.pfail_text(beta_all_aged))
    out("snm_error_mv", hot.at_target["error"])
    out("vgnd_settled_mv", 1000 * hot.settled)
    out("vgnd_1e9_mv", 1000 * hot.target)
    out("vgnd_1e9_final_mv", 1000 * target_final)
    out.text("pfail_0c", cold.pfail_text())
    if cold.held:
        out("beta_0c", cold.settled_beta(), ".3f")
    out("vgnd_settled_0c_mv", 1000 * cold.settled)
    out("vgnd_1e9_0c_mv", 1000 * cold.target)

    out("pfail_final_mpfp", int(hot.at_settled is not None), "d")
    out("pfail_0c_final_mpfp", int(cold.at_settled is not None), "d")
    out("array_held", int(hot.held), "d")
    out("array_current_na", 1e9 * hot.current, ".4f")
    out("array_min_separation_mv", 1000 * hot.separation)
    out("array_held_0c", int(cold.held), "d")
    out("array_current_0c_na", 1e9 * cold.current, ".4f")
    out("array_min_separation_0c_mv", 1000 * cold.separation)
    if hot.held:
        out("hold_margin_mv", hot.settled_grid[1])
        for device, slope in zip(DEVICES, hot.settled_grid[2]):
            out(f"hold_sens_{device.lower()}", slope, ".4f")
    out("read_snm_mv", read_snm)
    for device, slope in zip(DEVICES, read_slopes):
        out(f"read_sens_{device.lower()}", slope, ".4f")

    points = [("1e9", hot.at_target), ("settled", hot.at_settled),
              ("1e9_0c", cold.at_target), ("settled_0c", cold.at_settled)]
    for name, result in points:
        if result is None:
            continue
        out(f"beta_first_{name}", result["beta_first"], ".3f")
        for mode_name, mode in result["modes"].items():
            out(f"beta_mode_{mode_name}_{name}", mode["beta"], ".3f")
        out(f"beta_final_{name}", result["beta"], ".3f")
        for device, value in zip(DEVICES, result["final"]):
            out(f"shift_{device.lower()}_{name}_mv", value, ".1f")
        for factor, simulated in zip(procedure.CHECK_FACTORS, result["simulated"]):
            out(f"margin_{round(100 * factor)}_{name}_mv", simulated)
        out(f"snm_error_{name}_mv", result["error"])

    # ------------------------------------------------------------------------------
    # Curves
    # ------------------------------------------------------------------------------

    vgnd_rows = []
    point_rows = []
    for run in (hot, cold):
        for bias, margin, slopes, beta in run.grid:
            vgnd_rows.append([run.temperature, f"{1000 * bias:.2f}", f"{margin:.2f}",
                              f"{beta:.4f}", procedure.pfail_text(beta)])
        for tag, result in sorted(run.points.items(), key=lambda item: item[1]["vgnd"]):
            point_rows.append([run.temperature, tag, f"{1000 * result['vgnd']:.2f}",
                               f"{result['fresh_margin']:.2f}", f"{result['beta_first']:.4f}",
                               result["nearest"], f"{result['beta']:.4f}",
                               procedure.pfail_text(result["beta"])]
                              + [f"{value:.1f}" for value in result["first"]]
                              + [f"{value:.1f}" for value in result["final"]]
                              + [f"{value:.2f}" for value in result["simulated"]])
    write_csv(folder / "model_pfail_vgnd.csv",
              ["temp_c", "vgnd_mv", "hold_margin_mv", "beta_first", "pfail_first"], vgnd_rows)
    write_csv(folder / "model_pfail_points.csv",
              ["temp_c", "point", "vgnd_mv", "hold_margin_mv", "beta_first", "mode", "beta", "pfail"]
              + [f"first_{device.lower()}_mv" for device in DEVICES]
              + [f"final_{device.lower()}_mv" for device in DEVICES]
              + [f"margin_{round(100 * factor)}_mv" for factor in procedure.CHECK_FACTORS],
              point_rows)
    write_csv(folder / "model_pfail_years.csv",
              ["temp_c", "bias", "vgnd_mv", "years", "defect_scale", "beta", "pfail"], years_rows)
    write_csv(folder / "model_butterflies.csv",
              ["temp_c", "case", "vgnd_mv"] + [f"{device.lower()}_mv" for device in DEVICES]
              + ["lobe_q_low_mv", "lobe_q_high_mv"], record)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    out("model_cpu_s", sum(item.ru_utime + item.ru_stime for item in usage), ".1f")
    print("\n".join(out.lines))
    for note in filter(None, (hot.note(), cold.note())):
        print(f"model: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, decks.SimulationError, netlist.NetlistError,
            procedure.ProcedureError, aging.EstimateError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
