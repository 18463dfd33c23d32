# ------------------------------------------------------------------------------
# __main__.py    blocks and lock benches from the command line
# ------------------------------------------------------------------------------

import argparse
import os
import resource
import sys
import time as clock

from saplock import cosim, lock, spice


def cpu_seconds():
    """CPU time of this process and of every simulator it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(figures):
    for name, value in figures.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def blocks(setup):
    from saplock import blocks as bench
    return bench.run(setup)


def logic(folder):
    """The reset test of the whole logic, then its self-checking cases around the model at typical."""
    from pathlib import Path

    from saplock import logicbench, rtl
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "runs" / "logic").resolve()
    reset = rtl.reset_test(folder / "reset")
    figures = {"reset_unknown": reset.unknown}
    figures.update(logicbench.run(folder / "cases", parameters=logicbench.PARAMETERS))
    return figures


def hops(setup, limit, page):
    """Every band hop with learned codes at one corner, kept as a record in build and listed on the page beside the
    other corners' records."""
    import json
    import subprocess

    from saplock import ring
    if limit is None or not 0 < limit < 1:
        raise ValueError(f"the hop sweep needs --limit, half the hold range (%) at the corner, not {limit}")
    started = cpu_seconds()
    figures = ring.hop_sweep(setup)
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=spice.ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "saplock", "spice", "rtl", "Makefile"],
                             cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    record = dict(figures, corner=setup.corner, limit_pct=limit, cpu_s=cpu_seconds() - started,
                  commit=commit + (" with uncommitted changes" if changed else ""))
    records = spice.ROOT / "build"
    (records / f"hops_{setup.corner}.json").write_text(json.dumps(record, indent=1))
    if page:
        found = [json.loads((records / f"hops_{corner}.json").read_text()) for corner in ring.HOP_PAGE_CORNERS
                 if (records / f"hops_{corner}.json").exists()]
        (spice.ROOT / page).write_text(ring.hop_page(found, "make hops CORNER=<corner>") + "\n")
    figures.update(hop_limit_pct=limit, hop_hold_ratio=figures["hop_max_pct"] / limit)
    return figures


def mismatch(setup):
    from saplock import mismatch as bench
    # A seed a simulator slot; the slots, one a core, keep the other benches of a sign-off run in their share.
    return bench.run(setup, jobs=spice.SIMULATORS)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # The supply step keeps its own options
    if argv[:1] == ["supply-step"]:
        from saplock import supply
        return supply.main(argv[1:])

    parser = argparse.ArgumentParser(prog="python3 -m saplock")
    parser.add_argument("bench", choices=["blocks", "lock", "mismatch", "logic", "hops"])
    parser.add_argument("--corner", help="corner outside signoff (default typical)")
    parser.add_argument("--ratio", type=int, default=int(os.environ.get("SAPLOCK_RATIO", 18)))
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--seed", help="lock bench on the cells of one mismatch seed (m01 to m16)")
    parser.add_argument("--limit", type=float, help="hop sweep: half the hold range (%%) that a hop may jump")
    parser.add_argument("--page", help="hop sweep: page to list the corners' sweeps on")
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER") and args.corner:
        parser.error("--corner is set by signoff inside a sign-off run")
    lock.check_ratio(args.ratio)

    started, began = cpu_seconds(), clock.time()
    if args.bench == "logic":
        from saplock import logicbench, rtl
        if args.corner or args.seed:
            parser.error("the logic bench runs no transistor corner and no mismatch seed")
        try:
            figures = logic(args.folder)
        except (rtl.RtlError, logicbench.LogicBenchError, ValueError) as error:
            print(f"saplock logic: {error}", file=sys.stderr)
            return 1
        figures["cpu_s"] = cpu_seconds() - started
        figures["wall_s"] = clock.time() - began
        report(figures)
        return 0
    try:
        setup = spice.setup(args.folder, args.corner)
        if args.seed:
            from saplock import mismatch as offsets
            if args.seed not in offsets.SEEDS:
                parser.error(f"unknown seed {args.seed}; the seeds are m01 to m16")
            setup = offsets.seed_setup(setup, args.seed, offsets.SEEDS[args.seed])
        if args.bench == "blocks":
            figures = blocks(setup)
        elif args.bench == "hops":
            figures = hops(setup, args.limit, args.page)
        elif args.bench == "mismatch":
            figures = mismatch(setup)
        else:
            figures = lock.run(setup, args.ratio)
    except (spice.SimulationError, lock.LockError, cosim.CosimError, ValueError) as error:
        print(f"saplock {args.bench}: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds() - started
    figures["wall_s"] = clock.time() - began
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
