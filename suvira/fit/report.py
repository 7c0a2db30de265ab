"""Fit report and figures."""

from suvira.folders import markdown_table as _table
from suvira.stack.gate import greatest


def _point(point):
    return "(" + ", ".join(f"{value:+.3f}" for value in point) + ")"


def _pct(value):
    return "" if value is None else f"{value:.3f}"


def figure_lines(result, orders):
    """The bench's figures, as 'name = value' lines for sign-off.

    A deviation is printed in full (shortest round trip), so that sign-off judges the very value
    that the fit judged; 5.0004 % rounded to 5.000 would pass a 5 % row.
    """
    lines = [f"heldout_order{order}_error_pct = {float(result.figure[order].pct)!r}" for order in orders]
    if 2 in orders:
        lines.append(f"left_out_stale_layers = {len(result.stale_layers)}")
    return lines


def messages(context):
    """What the user must act on: misses not named, and fit records that are no longer true."""
    result, limit = context["result"], context["limit"]
    lines = []
    for layer in result.unlisted:
        lines.append(f"{layer} misses the order-2 held-out bound ({result.layer_worst[(2, layer)].pct:.2f} % "
                     f"against {limit:g} %) and is not named in left_out with gate fit")
    for layer in result.stale:
        lines.append(f"{layer} has a fit left_out record but now passes; remove the record")
    for layer, recorded, measured in result.drift:
        lines.append(f"{layer} fit left_out record heldout_order2_pct is {recorded:.2f} but the run gives "
                     f"{measured:.2f}; correct the record")
    for layer in result.unmeasured:
        lines.append(f"{layer} has a fit left_out record but the stack did not solve it, so the record can't be "
                     f"judged; remove it or solve the layer (recorded reason: {context['records'][layer]['reason']})")
    return lines


def _commits(model):
    fit, stack = model["commit"], model["stack"]["commit"]
    if fit == stack:
        return f"The stack and this fit were made at the same commit, {fit}. "
    return (f"The stack was made at commit {stack} and this fit at commit {fit}. The commits differ, so the "
            f"stack's samples may come from other code than this fit's. ")


def _header(context):
    model = context["model"]
    stack = model["stack"]
    box = ", ".join(f"d{name} {low:+.0%}..{high:+.0%}" for name, (low, high) in model["box"].items())
    return (f"Made by `{model['command']}` with configuration `{context['config']}` at commit {model['commit']}, "
            f"from the stack folder `{stack['folder']}` (made by `{stack['command']}` at commit {stack['commit']}, "
            f"held-out seed {stack['held_out_seed']}). {_commits(model)}"
            f"Box {box}; sigma {model['sigma']:.0%} per parameter "
            f"(from [samples] of the configuration). "
            f"{len(model['models'])} models of {len({entry['structure'] for entry in model['models']})} structures "
            f"were fitted, written and judged in {context['elapsed_s']:.2f} s.\n")


def _deviation_table(context):
    result, states = context["result"], context["states"]
    rows = []
    for (order, layer, quantity), deviation in sorted(result.worst.items()):
        state = "kept" if not states[layer] else "left out (" + ", ".join(states[layer]) + ")"
        rows.append([order, layer, state, quantity, _pct(deviation.pct), deviation.structure,
                     f"held_out {deviation.index}", _point(deviation.point),
                     f"{deviation.model:.5g}", f"{deviation.direct:.5g}"])
    text = _table(["order", "layer", "state", "quantity", "worst %", "structure", "point", "(dw, dtm, dtox)",
                   "model", "direct"], rows)
    lines = [text]
    limit = context["limit"]
    for order in context["orders"]:
        figure = result.figure[order]
        row = " (row fit_heldout_order2)" if order == 2 else " (shown, gates nothing)"
        lines.append(f"\nOrder {order}, worst over the kept layers: {figure.pct:.3f} % on {figure.layer} "
                     f"{figure.quantity} of {figure.structure} at held_out {figure.index} "
                     f"{_point(figure.point)}{row}.")
    if 2 in context["orders"]:
        lines.append(f" The bound is {limit:g} %, the specification's bound for points that the fit never saw.\n")
    else:
        lines.append("\n")
    return "".join(lines)


def _coefficient_table(entries, order):
    if not entries:
        return "None.\n"
    suffixes = [term.split("_", 1)[1] for term in entries[0]["coefficients"][str(order)]]
    rows = []
    for entry in entries:
        terms = entry["coefficients"][str(order)]
        values = [terms.get(f"d{entry['quantity']}_{suffix}") for suffix in suffixes]
        rows.append([entry["structure"], entry["quantity"], f"{entry['q0']:.5g}", entry["unit"]]
                    + ["" if value is None else f"{value:+.5f}" for value in values])
    return _table(["structure", "Q", "Q0", "unit"] + [f"dQ_{suffix}" for suffix in suffixes], rows)


def paper_worst(table, orders):
    """Per layer and quantity, the row of the -10 % case with the greatest deviation of each order."""
    groups = {}
    for row in table:
        groups.setdefault((row["layer"], row["quantity"]), []).append(row)
    found = {}
    for key, members in groups.items():
        found[key] = {order: greatest((row, row[f"order{order}_pct"]) for row in members)[0]
                      for order in orders}
    return found


def _paper_text(context):
    out = ["\n## The paper's cases\n\n",
           "These compare with Bi, van der Meijs and Schilders, *Effects of Manufacturing Variability on "
           "Integrated Passive Components*, and gate nothing.\n"]
    tangent, paper = context["tangent"], context["paper"]
    out.append("\n### R of each single wire at dtm -20 %\n\n")
    if tangent:
        out.append(f"The tangent column is the first-order deviation of the tangent expansion R0 (1 - dtm) from "
                   f"the direct R, since R/R0 is 1/(1 + dtm) (4.0 % in closed form). The paper gives "
                   f"{paper['tangent_pct']} % (section IV-D). The least-squares column is the order-1 model's "
                   f"residual there, which is a fit point, because -20 % is a level of the fit set.\n\n")
        out.append(_table(["wire", "state", "R0 ohm/um", "R direct ohm/um", "tangent %", "paper %",
                           "least-squares order 1 % (fit point)"],
                          [[row["structure"], row["state"], f"{row['q0']:.5g}", f"{row['direct']:.5g}",
                            _pct(row["tangent_pct"]), paper["tangent_pct"], _pct(row.get("order1_pct"))]
                           for row in tangent]))
    else:
        out.append("Not computed: tm is not varied in this stack.\n")
    out.append("\n### Every quantity at -10 % in all three parameters\n\n")
    table = context["table"]
    if table:
        out.append(f"Worst deviation over the structures of each kept layer and quantity. The paper's Table I "
                   f"gives {paper['table_i_pct'][0]} % (zeroth order) and {paper['table_i_pct'][1]} % (first order), "
                   f"for an inductance at 30 GHz, not for a wire's R or C.\n\n")
        orders = ["0"] + [str(order) for order in context["orders"]]
        rows = []
        for (layer, quantity), found in sorted(paper_worst(table, orders).items()):
            rows.append([layer, quantity] + [f"{found[order][f'order{order}_pct']:.3f} ({found[order]['structure']})"
                                             for order in orders])
        out.append(_table(["layer", "quantity"] + [f"order {order} %" for order in orders], rows))
    else:
        out.append("Not computed: the case needs w, tm and tox all varied and a kept layer.\n")
    return "".join(out)


def _records_text(context):
    result = context["result"]
    out = ["\n## Left-out records of the fit gate\n\n"]
    if not context["records"]:
        out.append("No layer is left out by the fit gate.\n")
    for layer, record in sorted(context["records"].items()):
        out.append(f"- {layer}: recorded {record['heldout_order2_pct']:.2f} %; {record['reason']}\n")
    for line in messages(context):
        out.append(f"- {line}\n")
    if context["records"] and not result.stale_layers:
        out.append("Every fit record matches the run.\n")
    return "".join(out)


def _split(context):
    entries = context["model"]["models"]
    kept = [entry for entry in entries if entry["state"] == "kept"]
    left = [entry for entry in entries if entry["state"] != "kept"]
    return kept, left


def report_text(context):
    kept, left = _split(context)
    out = ["# suvira fit report\n\n", _header(context)]
    out.append("\n## Worst held-out deviation\n\n"
               "|model - direct| / direct over the held-out points, from the coefficients as written in "
               "model.json.\n\n")
    out.append(_deviation_table(context))
    out.append(_records_text(context))
    for order in context["orders"]:
        out.append(f"\n## Coefficients of order {order}, kept layers\n\n")
        out.append("Each model is Q0 (1 + sum of dQ_term times the product of the term's parameters), with "
                   "every parameter a fraction of nominal.\n\n")
        out.append(_coefficient_table(kept, order))
    for order in context["orders"]:
        out.append(f"\n## Coefficients of order {order}, left-out layers (not for use)\n\n")
        out.append(_coefficient_table(left, order))
    out.append(_corner_text(context))
    out.append(_paper_text(context))
    return "".join(out)


def _corner_text(context):
    """R of each single wire at the corner of the fit set, where order 1 misses most."""
    rows = context.get("corners", [])
    if not rows:
        return ""
    dw, dtm, _ = rows[0]["corner"]
    out = [f"\n## R at the box corner\n\n",
           f"R goes as 1/((1 + a dw)(1 + dtm)), with a the drawn width over the electrical width. The table "
           f"gives each model's error against the direct R at dw = {dw * 100:+.0f} %, dtm = {dtm * 100:+.0f} %, dtox = 0, "
           f"a point of the fit set. For a = 1, order 1 is 17.7 % low there and order 2 within 0.9 %.\n\n"]
    orders = context["orders"]
    out.append(_table(["wire", "state", "a"] + [f"order {order} %" for order in orders],
                      [[row["structure"], row["state"], f"{row['a']:.3f}"]
                       + [f"{row[f'order{order}_pct']:+.3f}" for order in orders] for row in rows]))
    return "".join(out)


def summary_text(context):
    """The short report: order-1 coefficients of the kept layers, every worst deviation and the paper's cases."""
    kept, _ = _split(context)
    out = ["# suvira fit report\n\n", _header(context)]
    out.append("\n## Worst held-out deviation\n\n")
    out.append(_deviation_table(context))
    out.append(_records_text(context))
    first = min(context["orders"])
    out.append(f"\n## Coefficients of order {first}, kept layers\n\n")
    out.append(_coefficient_table(kept, first))
    out.append(_corner_text(context))
    out.append(_paper_text(context))
    return "".join(out)

