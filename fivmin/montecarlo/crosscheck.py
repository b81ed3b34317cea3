# Monte Carlo cross-checks
import argparse
import json
import re
import sys
from pathlib import Path

from .. import pending
from ..cells import FALL, RISE
from ..sim import kit as kitmod
from . import distributions

SPREAD_FACTOR = 1.4
SPREAD_CELL = "sg13g2_dfrbp_1"
SPREAD_SUPPLY = 0.50
SPREAD_CORNER = "tt_0p50V_25C"
SPREAD_SAMPLES = 100
SPREAD_ROWS = {RISE: "clk_to_q_rise_spread", FALL: "clk_to_q_fall_spread"}
NOMINAL_KEY = "mc:nominal"


class CrossCheckError(Exception):
    """An input of a cross-check is missing or garbled."""


def bench_spread(report, row, corner=SPREAD_CORNER, samples=SPREAD_SAMPLES):
    """The sigma over mean that signoff's spec row measured at a corner over the given sample count."""
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        value = spec["figures"][f"spec.{row}"]["value"]
    except (KeyError, TypeError):
        raise CrossCheckError(f"report.json has no spec item and figure for row {row}") from None
    text = items.get(row, {}).get("text", "")
    match = re.search(r" at (\S+), sigma/mean of (\d+) samples", text)
    if match is None:
        raise CrossCheckError(f"spec item {row} does not say its corner and sample count: {text!r}")
    if match.group(1) != corner or int(match.group(2)) != samples:
        raise CrossCheckError(f"spec item {row} is at {match.group(1)} over {match.group(2)} samples, "
                              f"expected {corner} over {samples}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CrossCheckError(f"spec row {row} has no positive value: {value!r}")
    return float(value)


def spread_checks(table, report, cell=SPREAD_CELL, supply=SPREAD_SUPPLY, factor=SPREAD_FACTOR):
    """fivmin's sigma over mean against the bench's, per edge, each within a factor either way."""
    checks = []
    for edge, row in SPREAD_ROWS.items():
        entries = [entry for entry in table if entry["cell"] == cell and entry["edge"] == edge
                   and abs(entry["supply_v"] - supply) < 1e-9]
        if len(entries) != 1:
            raise CrossCheckError(f"statistics hold {len(entries)} rows of {cell} Q {edge} at {supply:.2f} V, expected 1")
        if entries[0]["samples"] != SPREAD_SAMPLES:
            raise CrossCheckError(f"statistics of {cell} Q {edge} at {supply:.2f} V come from {entries[0]['samples']} "
                                  f"samples, expected {SPREAD_SAMPLES}")
        ours = entries[0]["sigma_over_mean"]
        if ours is None or not ours > 0:
            raise CrossCheckError(f"{cell} Q {edge} at {supply:.2f} V has no sigma over mean")
        theirs = bench_spread(report, row)
        ratio = ours / theirs
        checks.append({"edge": edge, "fivmin": ours, "bench": theirs, "ratio": ratio, "samples": entries[0]["measured"],
                       "passed": 1.0 / factor <= ratio <= factor})
    return checks


def nominal_key(check):
    return f"{NOMINAL_KEY}:{check['cell']}/{check['corner']}/{check['edge']}/{check['figure']}"


def nominal_findings(checks, rows):
    """Misses not on the pending list, and pending rows of nominal checks that now pass."""
    listed = {row.key for row in rows if row.key.startswith(f"{NOMINAL_KEY}:")}
    keys = {nominal_key(check): check for check in checks}
    findings = []
    for key, check in keys.items():
        if not check["passed"] and key not in listed:
            findings.append(f"{key}: misses and is not on the pending list")
        if check["passed"] and key in listed:
            findings.append(f"{key}: passes, so its pending row must be removed")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fivmin.montecarlo.crosscheck",
        description="Monte Carlo cross-checks: the spread against the signoff bench (factor 1.4), and the nominal "
                    "sample against the delay deck. Exit 0: all met, 1: a miss, 2: an input missing or garbled.")
    parser.add_argument("--report", default="build/signoff/fivmin/report.json")
    parser.add_argument("--mc", default="build/mc")
    parser.add_argument("--pending", default=pending.DEFAULT_PATH)
    args = parser.parse_args(argv)

    try:
        unit = distributions.time_unit(kitmod.load_kit().header)[0]
        table = distributions.read_statistics(Path(args.mc) / "statistics.csv", unit)
        checks = distributions.read_nominal(Path(args.mc) / "nominal.csv")
        rows = pending.read_pending(args.pending)
        try:
            report = json.loads(Path(args.report).read_text())
        except (OSError, ValueError) as error:
            raise CrossCheckError(f"{args.report}: {error}") from None
        spreads = spread_checks(table, report)
    except (CrossCheckError, distributions.MonteCarloError, pending.PendingError, kitmod.KitError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2

    failed = 0
    print(f"spread check: {SPREAD_CELL} at {SPREAD_SUPPLY:.2f} V, fivmin's sigma/mean over the bench's, "
          f"within a factor of {SPREAD_FACTOR:g}")
    for check in spreads:
        verdict = "pass" if check["passed"] else "MISS"
        failed += not check["passed"]
        print(f"  Q {check['edge']}: fivmin {100 * check['fivmin']:.3f} % ({check['samples']} samples), "
              f"bench {100 * check['bench']:.3f} %, ratio {check['ratio']:.3f}  {verdict}")

    print(f"nominal check: nominal sample against the delay deck within {distributions.NOMINAL_PCT:g} % "
          f"or {distributions.NOMINAL_PS:g} ps")
    if not checks:
        print("  nominal.csv holds no check", file=sys.stderr)
        return 2
    for check in checks:
        error = "not measured" if check["error"] is None else f"error {check['error']:+.4g} {unit} of {check['bound']:.4g}"
        print(f"  {check['cell']} {check['corner']} Q {check['edge']} {check['figure']}: {error}  "
              f"{'pass' if check['passed'] else 'MISS'}")
    findings = nominal_findings(checks, rows)
    for finding in findings:
        print(f"  {finding}")
    failed += len(findings)
    print(f"crosscheck: {'all met' if not failed else f'{failed} failed'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
