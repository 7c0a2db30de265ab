"""Stack report."""

import statistics

from suvira.folders import markdown_table
from suvira.stack.dielectric import resistance_per_um
from suvira.stack.gate import misses


def _num(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def floor_summary(rows):
    """Per layer: the least and greatest OpenRCX - Magic difference and the largest size, percent."""
    summary = {}
    for row in rows:
        value = row["difference_pct"]
        least, greatest, largest = summary.get(row["layer"], (value, value, abs(value)))
        summary[row["layer"]] = (min(least, value), max(greatest, value), max(largest, abs(value)))
    return summary


def write_report(path, context):
    result = context["result"]
    stack = context["stack"]
    out = []
    out.append("# suvira stack report\n")
    out.append(f"Made by `{context['command']}` with configuration `{context['config']}`, "
               f"held-out seed {context['seed']}, at commit {context['commit']}, "
               f"in {context['elapsed_s']:.0f} s on {context['workers']} workers.\n")

    out.append("## OpenRCX against Magic\n")
    out.append("OpenRCX is the lateral fit's target and Magic is the gate, so where the two differ a solver that "
               "met OpenRCX exactly would still differ from Magic by as much. At each pattern spacing the table "
               "gives OpenRCX's coupling of the pattern's middle wire to one neighbour and Magic's coupling of the "
               "minimum-width pair at that spacing. At the bus pitch both are the coupling of the bus middle wire "
               "to one neighbour.\n\n")
    rows = [[row["layer"], row["where"], _num(row["spacing_um"], 3), _num(row["openrcx"]), _num(row["magic"]),
             row["magic_structure"], f"{row['difference_pct']:+.2f}"] for row in context["floor"]]
    out.append(markdown_table(["layer", "spacing", "spacing um", "OpenRCX Cp aF/um", "Magic Cp aF/um", "Magic structure",
                       "OpenRCX - Magic %"], rows))
    out.append("\n")
    rows = [[layer, f"{least:+.2f}", f"{greatest:+.2f}", _num(largest)]
            for layer, (least, greatest, largest) in floor_summary(context["floor"]).items()]
    out.append(markdown_table(["layer", "least OpenRCX - Magic %", "greatest %", "floor, largest difference %"], rows))

    out.append("\n## Magic gate\n")
    limits = context["limits"]
    out.append(f"A layer's gated median is the worse of its Cg median and its Cp median against Magic, "
               f"over its singles and pairs at nominal (limit {limits.median:g} %). The minimum pair's worse "
               f"error of Cg and Cp is limited to {limits.min_spacing:g} % and the bus total to {limits.bus:g} %.\n\n")
    rows = []
    for verdict in result.verdicts:
        state = "left out" if verdict.left_out else "kept"
        status = ", ".join(misses(verdict, limits)) or "pass"
        rows.append([verdict.layer, _num(verdict.cg_median), _num(verdict.cp_median), _num(verdict.figure),
                     _num(verdict.pooled_median), _num(verdict.min_spacing), _num(verdict.bus), state, status])
    out.append(markdown_table(["layer", "Cg median %", "Cp median %", "gated %", "pooled median %",
                       "min pair worst %", "bus C %", "state", "misses"], rows))
    out.append(f"\nWorst gated median over kept layers: {result.magic_median[1]:.2f} % ({result.magic_median[0]}). "
               f"Worst minimum-pair error: {result.min_spacing[1]:.2f} % ({result.min_spacing[0]}). "
               f"Worst bus error: {result.bus[1]:.2f} % ({result.bus[0]}).\n")
    if result.unlisted:
        out.append(f"\nLayers that miss and are not named in left_out: {', '.join(result.unlisted)}.\n")
    if result.stale:
        out.append(f"\nLayers named in left_out that now pass: {', '.join(result.stale)}.\n")
    for layer, key, recorded, measured in result.drift:
        out.append(f"\nThe left_out record of {layer} gives {key} = {recorded:.2f}, but this run measured "
                   f"{measured:.2f}.\n")
    for layer, entry in sorted(context["left_out"].items()):
        out.append(f"\nLeft out: {layer}, recorded median {entry['median_pct']:.2f} %, minimum pair "
                   f"{entry['min_spacing_pct']:.2f} %, bus {entry['bus_pct']:.2f} %. {entry['reason']}\n")

    out.append("\n## Items against Magic and OpenRCX\n")
    openrcx = context["openrcx"]
    rows = []
    for item in context["items"]:
        structure = context["by_name"][item.structure]
        caps = openrcx.get(item.structure)
        if caps is None:
            rcx = None
        elif item.quantity == "Cg":
            rcx = caps.cg(structure)
        elif item.quantity == "Cp":
            rcx = caps.cp(structure)
        else:
            rcx = caps.total(structure)
        rcx_error = None if rcx is None else abs(item.model - rcx) / rcx * 100.0
        rows.append([item.structure, item.quantity, _num(item.model), _num(item.reference),
                     _num(item.error_pct, 1), _num(rcx), _num(rcx_error, 1)])
    out.append(markdown_table(["structure", "quantity", "solver aF/um", "Magic aF/um", "error %",
                       "OpenRCX aF/um", "error %"], rows))

    out.append("\n## Stack\n")
    out.append("Every slab spans the whole width. A band is the slab at a conductor's height.\n\n")
    rows = [[slab.name, f"{slab.bottom:.4f}", f"{slab.top:.4f}", _num(slab.eps_z, 3), _num(slab.eps_x, 3), slab.rule]
            for slab in stack.slabs]
    out.append(markdown_table(["slab", "bottom um", "top um", "eps_z", "eps_x", "rule"], rows))

    out.append("\n## Lateral permittivity\n")
    forms = sorted({entry["form"] for entry in context["lateral"].values()})
    out.append(f"Lateral form: {', '.join(forms)}. Each band's parameters are the least-squares fit to OpenRCX's "
               "couplings of its patterns, every pattern weighted by its relative mismatch.\n\n")
    rows = [[layer, _num(entry["eps_x"], 3), _num(entry["eps_z"], 3), _num(entry["liner_eps"], 3),
             _num(entry["liner_um"], 3)] for layer, entry in context["lateral"].items()]
    out.append(markdown_table(["layer", "band eps_x", "band eps_z", "liner eps", "liner um"], rows))
    out.append("\n")
    rows = [[layer, row["pattern"], _num(row["spacing_um"], 3), _num(row["openrcx"]), _num(row["solver"]),
             f"{row['mismatch_pct']:+.3f}"]
            for layer, entry in context["lateral"].items() for row in entry["patterns"]]
    out.append(markdown_table(["layer", "pattern", "spacing um", "OpenRCX Cp aF/um", "solver Cp aF/um", "mismatch %"], rows))

    out.append("\n## Geometry and resistance\n")
    rows = []
    for layer, row in context["geometry"].items():
        bottom, thickness = stack.heights[layer]
        rows.append([layer, row["min_width"], row["min_spacing"], row["pitch"],
                     f"{stack.bias(layer):+.4f}", f"{bottom:.4f}", thickness, stack.sheet_res[layer],
                     _num(resistance_per_um(stack, layer, row["min_width"]), 4)])
    out.append(markdown_table(["layer", "min width um", "min spacing um", "pitch um", "electrical width bias um",
                       "bottom um", "thickness um", "Rs ohm/sq", "R of min width ohm/um"], rows))
    out.append("\nThe solver draws each wire at its drawn width plus the electrical width bias of the kit's "
               "r+c models, and R is Rs over that electrical width. Magic and OpenRCX read the drawn shapes.\n")

    out.append("\n## Samples\n")
    counts = {}
    for point in context["points"]:
        counts[point.set] = counts.get(point.set, 0) + 1
    vary = context["vary"]
    out.append(f"Varied {', '.join(vary.names)} over {vary.low:+.0%}..{vary.high:+.0%}. "
               + ", ".join(f"{name} {count}" for name, count in counts.items())
               + f" points, each solved for {len(context['structures'])} structures.\n")
    solved = [row["c_af_per_um"] for row in context["rows"]]
    out.append(f"Solved {len(solved)} times; total C ranges from {min(solved):.2f} to {max(solved):.2f} aF/um, "
               f"median {statistics.median(solved):.2f}.\n")

    out.append("\n## Kit files read\n")
    out.append(markdown_table(["role", "path under PDK_ROOT", "SHA-256"],
                      [[role, path, digest] for role, path, digest in context["kit"]]))
    path.write_text("".join(out))
