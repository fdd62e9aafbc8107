# ---------------------------------------------------------------------------
# cli.py  the snag command
# ---------------------------------------------------------------------------
import argparse
import os
import sys

from .config import (DEFAULT_CELLS, DEFAULT_CORNERS, SnagError, cell_names, corner_names, fresh_corner,
                     load_corners, short, with_support)


def selection(args):
    corners = load_corners()
    cells = cell_names(args.cells.split(",")) if args.cells else list(DEFAULT_CELLS)
    cells, added = with_support(cells)
    if added and not getattr(args, "support_noted", False):
        print(f"snag: --cells {args.cells} gets the support cells {', '.join(short(cell) for cell in added)} "
              f"added, because every written library holds them", file=sys.stderr)
        args.support_noted = True
    names = corner_names(args.corners.split(","), corners) if args.corners else list(DEFAULT_CORNERS)
    return cells, names, corners


def step_netlists(args):
    from . import netlists
    cells, _, _ = selection(args)
    netlists.build(cells)


def step_vth(args):
    from . import vth
    cells, _, corners = selection(args)
    vth.build(cells, corners, args.jobs)


def step_law(args):
    from . import law
    _, _, corners = selection(args)
    law.build(corners)


def step_age(args):
    from . import age
    cells, _, corners = selection(args)
    age.build(cells, corners, args.jobs)


def step_characterize(args):
    from . import characterize
    cells, names, corners = selection(args)
    characterize.build(cells, [corners[n] for n in names], corners, jobs=args.jobs)


def step_liberty(args):
    from . import liberty
    cells, names, corners = selection(args)
    liberty.build(cells, [corners[n] for n in names])


def step_run(args):
    for step in (step_netlists, step_vth, step_law, step_age):
        step(args)

    # Liberty is still written for the cells that were characterised, so
    # that a failed cell and corner can be looked at beside the rest.
    try:
        step_characterize(args)
    except SnagError as err:
        try:
            step_liberty(args)
        except SnagError as liberty_error:
            raise SnagError(f"{err}\nsnag liberty: {liberty_error}") from err
        raise
    step_liberty(args)

    if args.no_grade:
        return 0
    _, names, corners = selection(args)
    if all(corners[name].fresh for name in names):
        print("snag run: no aged corner selected, nothing to grade")
        return 0
    return step_grade(args)


def step_grade(args):
    from . import dcalc, grade, liberty
    from .pending import read as read_pending
    derate = getattr(args, "derate", grade.DERATE)
    grade.check_derate(derate)
    cells, names, corners = selection(args)
    aged = [corners[name] for name in names if not corners[name].fresh]
    if not aged:
        raise SnagError(f"no aged corner among {', '.join(names)} to grade (snag run --no-grade stops before "
                        f"grading)")

    # report_dcalc runs only where both libraries of a pair are kept; grading notes the rest
    rows = read_pending()
    kept = [corner for corner in aged
            if all(liberty.corner_cells(c, cells, liberty.LIB, rows).row is None
                   for c in (fresh_corner(corner, corners), corner))]
    graded = {corner.name for corner in kept} | {fresh_corner(corner, corners).name for corner in kept}
    delays = dcalc.delays(cells, [c for c in corners.values() if c.name in graded], liberty.LIB, rows)
    findings = grade.build(cells, aged, corners, derate, delays, design=dcalc.DESIGN)
    if getattr(args, "strict", False) and any(row.verdict != grade.COVERED for row in findings.rows):
        return 1
    return 0


def step_map(args):
    from . import mapping
    _, names, _ = selection(args)
    mapping.build(names)


def step_tristate(args):
    from . import tristate
    cells, names, corners = selection(args)
    tristate.build(cells, [corners[n] for n in names], args.jobs)


def step_path(args):
    from . import path
    cells, names, corners = selection(args)
    path.build(cells, [corners[n] for n in names], args.jobs)


def step_criterion(args):
    from . import criterion
    criterion.build(args.jobs)


def step_measure(args):
    from . import measure
    corners = load_corners()
    measure.write_libraries(list(DEFAULT_CELLS), [corner for corner in corners.values() if corner.fresh])


def step_reference_rule(args):
    from . import measure
    measure.apply(second_stage=args.second_stage)


def step_pending(args):
    from . import pending
    rows = pending.check()
    for _, key, reason in rows:
        print(f"{key:48} {reason}")


def step_report(args):
    from . import report
    if args.report == "release" and args.cells:
        raise SnagError("snag report release reads the run of signoff/snag.toml and takes no --cells")
    cells, names, corners = selection(args)
    if args.report == "path":
        from . import path
        path.report(cells, corners, names)
        return
    report.build(args.report, cells, names)


def step_bench(args):
    from . import bench
    return bench.main(args.bench)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snag", description="NBTI ageing of sky130_fd_sc_hd cells")
    cores = len(os.sched_getaffinity(0))
    commands = parser.add_subparsers(dest="command", required=True)
    steps = {
        "netlists": (step_netlists, "plain cell netlists from the kit's SPICE view"),
        "vth": (step_vth, "threshold sweep of every device size"),
        "law": (step_law, "NBTI law and the shift table"),
        "age": (step_age, "aged netlists of every corner"),
        "characterize": (step_characterize, "ngspice characterisation"),
        "liberty": (step_liberty, "Liberty files"),
        "run": (step_run, "every step on the default cells and corners"),
        "map": (step_map, "Yosys mapping of map.v with every written library"),
        "tristate": (step_tristate, "three-state output tables against direct runs"),
        "path": (step_path, "timed paths replayed in ngspice against OpenSTA"),
    }
    for name, (function, text) in steps.items():
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--cells", help="comma-separated cell names (default: the default set)")
        sub.add_argument("--corners", help="comma-separated corner names (default: all eight)")
        sub.add_argument("--jobs", type=int, default=cores,
                         help="ngspice workers (default: the cores this process may use)")
        sub.set_defaults(function=function)
        if name == "run":
            sub.add_argument("--no-grade", action="store_true", help="stop after the Liberty files")
    grade = commands.add_parser("grade", help="aged against fresh tables and the derate verdict")
    grade.add_argument("--cells", help="comma-separated cell names (default: the default set)")
    grade.add_argument("--corners", help="comma-separated corner names; aged ones are graded (default: all)")
    grade.add_argument("--derate", type=float, default=0.05, help="flat late derate D (default: 0.05)")
    grade.add_argument("--strict", action="store_true", help="exit 1 when any row is not covered")
    grade.set_defaults(function=step_grade)
    report = commands.add_parser("report", help="short reports under reports/")
    report.add_argument("report", choices=["cost", "reference", "release", "path"])
    report.add_argument("--cells", help="ci or library, the section to renew (default: library)")
    report.set_defaults(function=step_report, corners=None)
    criterion = commands.add_parser("criterion", help="disable criterion search against the kit's ebufn_8 tables")
    criterion.add_argument("--jobs", type=int, default=cores,
                           help="ngspice workers (default: the cores this process may use)")
    criterion.set_defaults(function=step_criterion)
    measure = commands.add_parser("measure", help="libraries of every characterised cell for signoff/measure.toml")
    measure.set_defaults(function=step_measure)
    rule = commands.add_parser("reference-rule",
                               help="kit-median leave-out rule from signoff/measure.toml, rows in signoff/pending")
    rule.add_argument("--second-stage", action="store_true",
                      help="require the run of signoff/snag.toml that judges the rest")
    rule.set_defaults(function=step_reference_rule)
    pending = commands.add_parser("pending", help="print signoff/pending, refusing accuracy rows")
    pending.set_defaults(function=step_pending)
    bench = commands.add_parser("bench", help="a signoff command bench")
    bench.add_argument("bench", choices=["ageing"])
    bench.set_defaults(function=step_bench)

    args = parser.parse_args(argv)
    try:
        return args.function(args) or 0
    except SnagError as err:
        print(f"snag: error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
