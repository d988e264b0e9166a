"""Steps shared by the chain studies' run and report scripts."""

import os
import sys

from latvolt import chain


def add_options(parser, jobs):
    parser.add_argument("--jobs", type=int, default=jobs, help=f"ngspice runs at once, 1 to {jobs}")
    parser.add_argument("--only", metavar="NAME", help="rerun one case")


def check_only(only, table):
    if only and only not in table:
        sys.exit(f"no case {only!r}; the cases are {', '.join(table)}")


def check_jobs(jobs, limit):
    """Refuse a job count out of range, or a run without the kit."""
    if not 1 <= jobs <= limit:
        sys.exit(f"--jobs {jobs} must be 1 to {limit}")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")


def write_decks(table, only, deck):
    """Decks of the chosen cases, all written before any runs."""
    chosen = [only] if only else list(table)
    try:
        return {name: deck(table[name]) for name in chosen}
    except chain.ChainError as error:
        sys.exit(str(error))


def result_columns(settings, figures, stages):
    return (settings + figures + [f"n{k}_mean_v" for k in range(1, stages + 1)]
            + ["cpu_s", "warnings"])


def run_and_write(decks, build, jobs, results_csv, columns, table, extra=None):
    """Run the decks and merge their rows into the results table; return its rows.

    The table is left as it was when any run fails.
    """
    results, errors = chain.run_cases(decks, build, jobs)
    if errors:
        sys.exit(f"{len(errors)} of {len(decks)} runs failed, {results_csv.name} left as it was: "
                 f"{', '.join(errors)}")
    rows = {name: {"case": name, **(extra or {}), **table[name], **figures}
            for name, figures in results.items()}
    try:
        written = chain.write_results(results_csv, columns, rows, list(table))
    except chain.ChainError as error:
        sys.exit(str(error))
    print(f"wrote {results_csv}")
    return written


def print_notes(row, width):
    """Settling and ngspice notes under a row of the results."""
    if row["settled_reason"]:
        print(f"{'':{width}} not settled: {row['settled_reason']}")
    if row["warnings"]:
        print(f"{'':{width}} ngspice: {row['warnings']}")


def read_runs(path, count, script):
    """Rows of a study's results file, or the report's exit with the reason."""
    try:
        return chain.read_runs(path, count, script)
    except chain.ChainError as failure:
        raise SystemExit(f"report: {failure}") from None


def error(value, reference):
    return 100.0 * (value - reference) / reference


def report_misses(table, limit_pct):
    """The tt_room points whose model error is over the limit."""
    misses = [line for line in table if line["corner"] == "tt_room"
              and abs(line["error_model_pct"]) > limit_pct]
    print(f"report: {len(misses)} tt_room points miss by more than {limit_pct:g} %")
    for line in misses:
        print(f"  {line['case']}: {line['error_model_pct']:+.1f} %")
    return misses
