"""suvira command line."""

import os
import shlex
import sys
from pathlib import Path

from suvira.arguments import build_parser, stack_config
from suvira.config import load_config
from suvira.errors import SuviraError


def _stack(args):
    from suvira.stack.run import print_summary, run_stack
    from suvira.upstream import stack_key

    config = stack_config(args)
    unknown = [layer for layer in config.left_out if layer not in config.layers]
    for layer in unknown:
        print(f"stack: {layer} is named in left_out but not asked for; it is not measured", file=sys.stderr)
    command = "suvira " + " ".join(shlex.quote(word) for word in args.argv)
    context = run_stack(config, Path(args.out), command, key=stack_key(config, args.argv))
    print_summary(context)
    return 0


def _fit(args):
    from suvira.fit.run import parse_orders, print_result, run_fit
    from suvira.provenance import git_commit
    from suvira.upstream import fit_key, recorded_key

    orders = parse_orders(args.order)
    config = load_config(args.config)
    command = "suvira " + " ".join(shlex.quote(word) for word in args.argv)

    # Key the fit by the stack it reads, and refuse another stack than the one asked for
    stack = recorded_key(Path(args.stack), "stack.json")
    key = fit_key(config, args.argv, stack["digest"] if stack else None)
    context = run_fit(config, Path(args.stack), Path(args.out), orders, command, git_commit(Path.cwd()),
                      stack_digest=args.stack_key, key=key)
    print_result(context)
    return 0


def _mc(args):
    from suvira.mc.run import print_result, run_mc
    from suvira.provenance import git_commit

    config = load_config(args.config)
    if args.workers is not None and args.workers < 0:
        raise SuviraError(f"--workers must be 0 (one per core) or more, not {args.workers}")
    command = "suvira " + " ".join(shlex.quote(word) for word in args.argv)
    context = run_mc(config, Path(args.stack), Path(args.fit), Path(args.out), args.samples, args.seed, command,
                     git_commit(Path.cwd()), workers=args.workers or None)
    print_result(context)
    return 0


def _mc_speed(args):
    from suvira.mc.speed import run_mc_speed

    return run_mc_speed(load_config(args.config), Path(args.stack), Path(args.fit), Path(args.out), args.samples,
                        args.seed)


def _drive(args):
    from suvira.drive.run import PARTS, check_workers, print_result, run_drive
    from suvira.provenance import git_commit

    config = load_config(args.config)
    check_workers(args.workers)
    command = "suvira " + " ".join(shlex.quote(word) for word in args.argv)
    parts = (args.part,) if args.part else PARTS
    run = run_drive(config, parts, args.devices.split(","), args.wire, args.corner or (), args.temps, Path(args.stack),
                    Path(args.out), Path(args.cache), command, git_commit(Path.cwd()), workers=args.workers or None,
                    expect=args.expect, fit_folder=Path(args.fit))
    print_result(run)
    return 0


def _drive_speed(args):
    from suvira.drive.speed import run_drive_speed

    return run_drive_speed(load_config(args.config), Path(args.stack), Path(args.fit), args.wire, Path(args.out))


def _kit(args):
    from suvira.drive.reference import print_result, run_reference
    from suvira.drive.run import check_workers
    from suvira.provenance import git_commit

    config = load_config(args.config)
    check_workers(args.workers)
    command = "suvira " + " ".join(shlex.quote(word) for word in args.argv)
    run = run_reference(config, Path(args.out), Path(args.cache), command, git_commit(Path.cwd()),
                        workers=args.workers or None)
    print_result(run)
    return 0


def _wlm(args):
    from suvira.provenance import git_commit
    from suvira.wlm.run import print_result, run_wlm

    config = load_config(args.config)
    command = "suvira " + " ".join(shlex.quote(word) for word in args.argv)
    run = run_wlm(config, Path(args.designs), Path(args.out), Path(args.stack), Path(args.fit), command,
                  git_commit(Path.cwd()), heldout=args.heldout, flow_home=os.environ.get("FLOW_HOME"))
    print_result(run)
    return 0


def _layouts(args):
    from suvira.kit import open_kit
    from suvira.stack.layout import structures_for, write_layouts
    from suvira.stack.run import layer_geometry

    config = load_config(args.config)
    kit = open_kit(config.pdk, config.kit_files)
    geometry = layer_geometry(kit, config.layers)
    structures = []
    for layer in config.layers:
        row = geometry[layer]
        structures += structures_for(layer, row["min_width"], row["min_spacing"], row["pitch"])
    write_layouts(structures, Path(args.out))
    print(f"layouts: wrote {2 * len(structures)} files to {args.out}")
    return 0


def _speed(args):
    from suvira.stack.speed import run_speed

    return run_speed(load_config(args.config), Path(args.out))


HANDLERS = {
    "stack": _stack,
    "fit": _fit,
    "mc": _mc,
    "mc-speed": _mc_speed,
    "drive": _drive,
    "drive-speed": _drive_speed,
    "kit": _kit,
    "wlm": _wlm,
    "layouts": _layouts,
    "speed": _speed,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = build_parser().parse_args(argv)
    args.argv = argv
    try:
        return HANDLERS[args.command](args)
    except SuviraError as error:
        print(f"suvira {args.command}: error: {error}", file=sys.stderr)
        return 1
