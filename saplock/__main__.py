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
            from saplock import ring
            figures = ring.hops(setup)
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
