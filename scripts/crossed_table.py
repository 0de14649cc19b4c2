#------------------------------------------------------------------------------
# crossed_table.py  doc/crossed_corners.rst from the values of the crossed-corner run
#------------------------------------------------------------------------------
# usage: python3 scripts/crossed_table.py CONFIG VALUES_CSV[,VALUES_CSV] COMMAND [ANALYSIS_RST] > doc/crossed_corners.rst
# A values file that does not exist is skipped.
# ANALYSIS_RST, written by hand, follows the table: what fails, why, and the mend.
import csv
import os
import sys
import tomllib

BLOCKS = {"clkgen": "clkgen", "comparator": "comparator", "si_input": "si_input",
          "integrator": "si_int1/si_int2", "resonator": "resonator"}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def passes(spec, value):
    return spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))


def main():
    config_path, values_path, command = sys.argv[1], sys.argv[2], sys.argv[3]
    with open(config_path, "rb") as source:
        config = tomllib.load(source)
    specs = {spec["name"]: spec for spec in config["spec"]}
    corners = [corner for corner in config["corner"]]
    values = {}
    for path in values_path.split(","):
        if not os.path.exists(path):
            continue
        with open(path) as source:
            for row in csv.DictReader(source):
                try:
                    values[(row["row"], row["where"])] = float(row["value"])
                except ValueError:
                    values[(row["row"], row["where"])] = None

    out = []
    out.append("Crossed corners")
    out.append("===============")
    out.append("")
    out.append("Each block's shortest testbench (clock generator, comparator, input stage, integrator),")
    out.append("then the stability and resonator testbenches, at corners that cross process, supply,")
    out.append("temperature and passives, against the limits of ``signoff/modulator.toml``, on the")
    out.append("schematics without mismatch samples. The corners are in")
    out.append("``benches/crossed/crossed.toml``, outside ``signoff/``, so CI does not run them and the")
    out.append("locked corners are unchanged. This file was written by::")
    out.append("")
    for line in command.split(";"):
        out.append(f"    {line.strip()}")
    out.append("")
    out.append("Corners")
    out.append("-------")
    out.append("")
    out.append(".. list-table::")
    out.append("   :header-rows: 1")
    out.append("")
    out.append("   * - Corner")
    out.append("     - MOS")
    out.append("     - Supply (V)")
    out.append("     - Temperature (C)")
    out.append("     - Passives")
    for corner in corners:
        out.append(f"   * - {corner['name']}")
        out.append(f"     - {corner['process']}")
        out.append(f"     - {corner['vdd']:g}")
        out.append(f"     - {corner['temp']:g}")
        out.append(f"     - {corner.get('res', 'typical')}")
    out.append("")
    out.append("Figures")
    out.append("-------")
    out.append("")
    out.append("A value that is not listed was not measured (its run failed or was not made).")
    out.append("")
    out.append(".. list-table::")
    out.append("   :header-rows: 1")
    out.append("")
    out.append("   * - Block")
    out.append("     - Row (limit)")
    for corner in corners:
        out.append(f"     - {corner['name']}")
    failures = []
    for name, spec in specs.items():
        bench = spec["figure"].split(".")[0]
        measured = [values.get((name, corner["name"])) for corner in corners]
        if all(value is None for value in measured):
            continue
        out.append(f"   * - {BLOCKS.get(bench, bench)}")
        out.append(f"     - {name} ({limit_text(spec)} {spec.get('unit', '')})")
        for corner, value in zip(corners, measured):
            if value is None:
                out.append("     - not measured")
                continue
            verdict = "pass" if passes(spec, value) else "FAIL"
            out.append(f"     - {value:.4g} {verdict}")
            if verdict == "FAIL":
                failures.append((name, corner["name"], value))
    out.append("")
    out.append("Failures")
    out.append("--------")
    out.append("")
    if failures:
        for name, corner, value in failures:
            out.append(f"* ``{name}`` at {corner}: {value:.4g}")
    else:
        out.append("None.")
    if len(sys.argv) > 4:
        with open(sys.argv[4]) as source:
            out.append("")
            out.append(source.read().rstrip())
    print("\n".join(out))


if __name__ == "__main__":
    main()
