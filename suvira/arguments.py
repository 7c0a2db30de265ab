"""Command-line arguments."""

import argparse

from suvira.config import load_config, parse_layers, parse_vary
from suvira.errors import SuviraError


def stack_config(args):
    """The configuration with the stack command's options applied."""
    config = load_config(args.config)
    if args.pdk is not None:
        config.pdk = args.pdk
    if args.layers is not None:
        config.layers = parse_layers(args.layers)
    if args.vary is not None:
        config.vary = parse_vary(args.vary)
    if args.lateral_form is not None:
        config.solver["lateral_form"] = args.lateral_form
    if args.workers is not None:
        if args.workers < 0:
            raise SuviraError(f"--workers must be 0 (one per core) or more, not {args.workers}")
        config.workers = args.workers
    return config


def _mc_arguments(parser, samples, out):
    """The inputs and draw of the Monte Carlo commands."""
    parser.add_argument("stack", help="folder written by suvira stack")
    parser.add_argument("--fit", default="fit", help="folder written by suvira fit (default: fit)")
    parser.add_argument("--samples", type=int, default=samples, help=f"number of samples (default: {samples})")
    parser.add_argument("--seed", type=int, default=7, help="seed of the draw (default: 7)")
    parser.add_argument("--out", default=out, help=f"output folder (default: {out})")
    parser.add_argument("--config", default="suvira.toml", help="team configuration (default: suvira.toml)")


def build_parser():
    parser = argparse.ArgumentParser(prog="suvira", description="Wire models of the sky130A stack.")
    commands = parser.add_subparsers(dest="command", required=True)

    stack = commands.add_parser("stack", help="read the kit, extract and solve the test wires, gate against Magic")
    stack.add_argument("--pdk", help="kit name under $PDK_ROOT (default: the configuration's)")
    stack.add_argument("--layers", help="comma-separated layers, e.g. li1,met1,met2,met3")
    stack.add_argument("--vary", help="varied parameters and range, e.g. w,tm,tox=-20%%..+20%%")
    stack.add_argument("--out", default="stack", help="output folder (default: stack)")
    stack.add_argument("--config", default="suvira.toml", help="team configuration (default: suvira.toml)")
    stack.add_argument("--lateral-form", choices=("band", "liner"),
                       help="lateral model of the bands (default: the configuration's)")
    stack.add_argument("--workers", type=int, help="worker processes (default: the configuration's, 0 for one per core)")

    fit = commands.add_parser("fit", help="fit first- and second-order variation models to a stack's samples")
    fit.add_argument("stack", help="folder written by suvira stack")
    fit.add_argument("--order", default="1,2", help="orders to fit, 1, 2 or 1,2 (default: 1,2)")
    fit.add_argument("--out", default="fit", help="output folder (default: fit)")
    fit.add_argument("--config", default="suvira.toml", help="team configuration (default: suvira.toml)")
    fit.add_argument("--stack-key", help="refuse a stack whose stack.json key digest differs from this one")

    mc = commands.add_parser("mc", help="sample the process on the order-2 polynomial and against direct solves")
    _mc_arguments(mc, samples=200, out="mc")
    mc.add_argument("--workers", type=int, help="worker processes (default: the configuration's, 0 for one per core)")

    mc_speed = commands.add_parser("mc-speed", help="time the polynomial on many samples against one direct solve")
    _mc_arguments(mc_speed, samples=1_000_000, out="build/mc_speed")

    drive = commands.add_parser("drive", help="run inverter drivers on the wire's direct and polynomial points in "
                                              "ngspice at every corner")
    drive.add_argument("--devices", required=True,
                       help="comma-separated sky130_fd_pr devices; every configured inverter of named n and p is run")
    drive.add_argument("--wire", help="layer and length, e.g. met2:1500um")
    drive.add_argument("--out", default="drive", help="output folder (default: drive)")
    drive.add_argument("--corner", action="append", help="corner to run, repeatable (default: every configured one)")
    drive.add_argument("--temps", help="extra temperatures in C at typical process and nominal supply, e.g. 150,-55")
    drive.add_argument("--stack", default="stack", help="folder written by suvira stack (default: stack)")
    drive.add_argument("--fit", default="fit", help="folder written by suvira fit from that stack (default: fit)")
    drive.add_argument("--part", choices=("line", "current", "wire"), help="run one part only (default: all three)")
    drive.add_argument("--workers", type=int, help="worker processes (default: the configuration's, 0 for one per core)")
    drive.add_argument("--cache", default="build/cache/ngspice", help="ngspice result cache (default: build/cache/ngspice)")
    drive.add_argument("--expect", metavar="PROCESS,VDD,TEMP",
                       help="fail unless the one corner run has this process, vdd and temperature")
    drive.add_argument("--config", default="suvira.toml", help="team configuration (default: suvira.toml)")

    drive_speed = commands.add_parser("drive-speed", help="time one drive deck's model load and line points")
    drive_speed.add_argument("--stack", default="stack", help="folder written by suvira stack (default: stack)")
    drive_speed.add_argument("--fit", default="fit", help="folder written by suvira fit from that stack (default: fit)")
    drive_speed.add_argument("--wire", default="met2:1500um", help="layer and length (default: met2:1500um)")
    drive_speed.add_argument("--out", default="build/drive_speed", help="output folder (default: build/drive_speed)")
    drive_speed.add_argument("--config", default="suvira.toml", help="team configuration (default: suvira.toml)")

    kit = commands.add_parser("kit", help="run the drive step's kit reference: a driver into lumped loads against "
                                          "its cell's Liberty tables")
    kit.add_argument("--out", default="kit", help="output folder (default: kit)")
    kit.add_argument("--cache", default="build/cache/ngspice", help="ngspice result cache (default: build/cache/ngspice)")
    kit.add_argument("--workers", type=int, help="worker processes (default: the configuration's, 0 for one per core)")
    kit.add_argument("--config", default="suvira.toml", help="team configuration (default: suvira.toml)")

    wlm = commands.add_parser("wlm", help="route the fitting designs and write wire-load groups and set_layer_rc "
                                          "files for every wire corner and temperature")
    wlm.add_argument("designs", help="folder of the fitting designs, one folder each with its Verilog and SDC")
    wlm.add_argument("--out", default="lib", help="output folder (default: lib)")
    wlm.add_argument("--stack", default="stack", help="folder written by suvira stack (default: stack)")
    wlm.add_argument("--fit", default="fit", help="folder written by suvira fit from that stack (default: fit)")
    wlm.add_argument("--heldout", default="gcd", metavar="DESIGN",
                     help="OpenROAD-flow-scripts design held out of the fit and compared, read under $FLOW_HOME "
                          "(default: gcd)")
    wlm.add_argument("--config", default="suvira.toml", help="team configuration (default: suvira.toml)")

    layouts = commands.add_parser("layouts", help="write the Magic test-wire layouts")
    layouts.add_argument("--out", default="tests/cases/stack")
    layouts.add_argument("--config", default="suvira.toml")

    speed = commands.add_parser("speed", help="time the solver per structure on one core")
    speed.add_argument("--out", default="build/speed")
    speed.add_argument("--config", default="suvira.toml")
    return parser
