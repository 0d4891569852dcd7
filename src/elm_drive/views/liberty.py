"""Liberty writer"""
from __future__ import annotations

from liberty.types import Attribute, EscapedString, Group

from ..characterised import FinishedCell, Grid, Tables, Thresholds, load_text
from ..corners import Corner


def _row(values) -> EscapedString:
    return EscapedString(", ".join(f"{v:.6g}" for v in values))


def _prefix(grid: Grid) -> str:
    return f"{grid.name}_" if grid.name else ""


def delay_template(grid: Grid) -> str:
    return f"delay_{_prefix(grid)}{len(grid.slews_ns)}x{len(grid.loads_pf)}"


def energy_template(grid: Grid) -> str:
    return f"energy_{_prefix(grid)}{len(grid.slews_ns)}x{len(grid.loads_pf)}"


def input_energy_template(grid: Grid) -> str:
    return f"energy_{_prefix(grid)}{len(grid.slews_ns)}"


def _table(name: str, template: str, grid: Grid, rows: list[list[float]]) -> Group:
    return Group(name, [template], attributes=[
        Attribute("index_1", [_row(grid.slews_ns)]),
        Attribute("index_2", [_row(grid.loads_pf)]),
        Attribute("values", [_row(row) for row in rows]),
    ])


def _input_table(name: str, grid: Grid, values: list[float]) -> Group:
    return Group(name, [input_energy_template(grid)], attributes=[
        Attribute("index_1", [_row(grid.slews_ns)]),
        Attribute("values", [_row(values)]),
    ])


def _templates(grid: Grid, kinds: set) -> list[Group]:
    groups = [Group("lu_table_template", [delay_template(grid)], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(grid.slews_ns)]),
        Attribute("index_2", [_row(grid.loads_pf)]),
    ])]
    if "logic" in kinds:
        groups.append(Group("power_lut_template", [energy_template(grid)], attributes=[
            Attribute("variable_1", "input_transition_time"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [_row(grid.slews_ns)]),
            Attribute("index_2", [_row(grid.loads_pf)]),
        ]))
    if "three_state" in kinds:
        groups.append(Group("power_lut_template", [input_energy_template(grid)], attributes=[
            Attribute("variable_1", "input_transition_time"),
            Attribute("index_1", [_row(grid.slews_ns)]),
        ]))
    return groups


def _when(vector: tuple) -> EscapedString:
    return EscapedString(" & ".join(pin if level else f"!{pin}" for pin, level in vector))


def _list(values) -> str:
    return ", ".join(f"{v:g}" for v in values)


def _loads(grid: Grid) -> str:
    if min(grid.loads_pf) >= 1:
        return f"{_list(grid.loads_pf)} pF"
    return f"{_list(c * 1000 for c in grid.loads_pf)} fF"


def _logic_notes(result: FinishedCell) -> list[str]:
    grid = result.recipe.grid
    first = ", ".join(f"{output} for {pin}" for pin, output in result.energy)
    return [
        f"   Pin capacitance at slew {grid.reference_slew_ns:g} ns and load {load_text(grid.reference_load_pf)}.",
        "   All outputs that follow an input move on the same edge, so the energy of that edge",
        f"   is given once, on the first of them ({first}), and a power tool counts it once.",
    ]


def _three_state_notes(result: FinishedCell, thresholds: Thresholds) -> list[str]:
    recipe = result.recipe
    grid = recipe.grid
    lines = []
    for output, condition in recipe.three_state.items():
        how = result.drives[output]
        _, power, ground = recipe.outputs[output]
        start, end = (power, ground) if how.value == 0 else (ground, power)
        release = "falls" if how.enable_edge == "rise" else "rises"
        lines += [
            f"   {output} is three-state (three_state \"{condition}\", function \"{recipe.outputs[output][0]}\").",
            f"   Enable (three_state_enable): {how.pin} {how.enable_edge}s, and {output} starts at {start},",
            f"   held there by a {result.precharge_s:g} S pull that lets go {result.precharge_release_ns:g} ns "
            f"before {how.pin} moves,",
            f"   then goes to {end} through the load.",
            f"   Release (three_state_disable): {how.pin} {release}, with {output} held at "
            f"{thresholds.delay:.0%} of its swing by a source.",
            f"   It is read on {output}'s current: the delay runs to {thresholds.delay:.0%} of the "
            f"current held before",
            f"   the edge, the slew from {thresholds.slew_upper:.0%} to {thresholds.slew_lower:.0%} of it. The held "
            f"{output} does not see the load,",
            "   so each row of the release's tables holds one value.",
            f"   {output}'s capacitance is charge over swing with the driver off ({how.pin} "
            f"{'low' if how.enabled else 'high'}), {output} driven",
            f"   by a ramp of slew {grid.reference_slew_ns:g} ns. {how.pin}'s capacitance is taken at slew "
            f"{grid.reference_slew_ns:g} ns and load {load_text(grid.reference_load_pf)}.",
            f"   The energy of {how.pin}'s edges is given on {how.pin} (internal_power), the greatest over loads.",
            f"   With {output} released, its leakage runs hold it at {ground} and at {power}, and the greater is given.",
        ]
    for pin, kind in recipe.wells.items():
        lines.append(f"   {pin} ({kind}) is held at {recipe.supplies[pin].upper()}.")
    return lines


def _static_notes(result: FinishedCell) -> list[str]:
    recipe = result.recipe
    grid = recipe.grid
    inputs = " and ".join(recipe.inputs)
    lines = []
    for pin, (power, ground) in recipe.static.items():
        lines += [
            f"   {pin} is held at {ground} in every run, and has no arc. Its capacitance is charge over swing",
            f"   as a ramp of slew {grid.reference_slew_ns:g} ns takes it to {power} and back, every output on "
            f"{load_text(grid.reference_load_pf)},",
            f"   the greatest over the levels of {inputs}.",
        ]
    return lines


def header(corner: Corner, thresholds: Thresholds, results: list[FinishedCell]) -> str:
    supplies = ", ".join(f"{k.upper()} {v:g} V" for k, v in corner.params.items())
    lines = [
        f"/* elm_drive__{corner.name}: elm-drive cells at corner {corner.name} (process {corner.process},",
        f"   VDD {corner.vdd:g} V, {supplies}, {corner.temp:g} C).",
        "   Generated by elm char from the netlists that signoff extract writes; do not edit.",
        f"   Delays run from {thresholds.delay:.0%} of the input's swing to {thresholds.delay:.0%} "
        "of the output's,",
        "   each on the pin's own supply (related_power_pin). Slews run from "
        f"{thresholds.slew_lower:.0%} to {thresholds.slew_upper:.0%} of the swing,",
        "   and the input is driven by a straight ramp. Every output carries the load.",
        "   Pin capacitance is charge over swing. Energy is that of the supplies less leakage and the",
        "   loads' C V^2 where they charge them. Leakage is given for every input state.",
    ]
    for result in results:
        grid = result.recipe.grid
        lines += ["", f"   {result.cell}: input slew {_list(grid.slews_ns)} ns by output load {_loads(grid)},",
                  f"   a window of {grid.settle_ns:g} ns after each input edge, time steps of at most "
                  f"{grid.max_step_ns * 1000:g} ps."]
        lines += _three_state_notes(result, thresholds) if result.recipe.three_state else _logic_notes(result)
        lines += _static_notes(result)
    lines[-1] += " */"
    return "\n".join(lines)


def library_group(corner: Corner, thresholds: Thresholds, results: list[FinishedCell]) -> Group:
    name = f"elm_drive__{corner.name}"
    delay_pct, lower_pct, upper_pct = (round(100 * x) for x in
                                       (thresholds.delay, thresholds.slew_lower, thresholds.slew_upper))
    library = Group("library", [name], attributes=[
        Attribute("comment", EscapedString("Generated by elm char; do not edit")),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("current_unit", EscapedString("1mA")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("leakage_power_unit", EscapedString("1nW")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", 1),
        Attribute("nom_voltage", corner.vdd),
        Attribute("nom_temperature", corner.temp),
        Attribute("default_operating_conditions", corner.name),
        *(Attribute(f"input_threshold_pct_{e}", delay_pct) for e in ("rise", "fall")),
        *(Attribute(f"output_threshold_pct_{e}", delay_pct) for e in ("rise", "fall")),
        *(Attribute(f"slew_lower_threshold_pct_{e}", lower_pct) for e in ("rise", "fall")),
        *(Attribute(f"slew_upper_threshold_pct_{e}", upper_pct) for e in ("rise", "fall")),
        Attribute("slew_derate_from_library", 1),
    ])

    # Name each supply once, at its level in this corner
    levels: dict[str, float] = {}
    for result in results:
        for pin, volts in result.supplies.items():
            levels.setdefault(pin, volts)
    for pin, volts in levels.items():
        library.attributes.append(Attribute("voltage_map", [pin, volts]))

    # Give each grid its templates once
    grids: dict[Grid, set] = {}
    for result in results:
        grids.setdefault(result.recipe.grid, set()).add("three_state" if result.recipe.three_state else "logic")
    library.groups.append(Group("operating_conditions", [corner.name], attributes=[
        Attribute("process", 1), Attribute("voltage", corner.vdd), Attribute("temperature", corner.temp)]))
    for grid, kinds in grids.items():
        library.groups += _templates(grid, kinds)
    library.groups += [cell_group(result) for result in results]
    return library


def _capacitance(values: dict) -> list[Attribute]:
    return [Attribute("capacitance", float(f"{values['mean']:.6g}")),
            Attribute("rise_capacitance", float(f"{values['rise']:.6g}")),
            Attribute("fall_capacitance", float(f"{values['fall']:.6g}"))]


def _timing(tables: Tables, grid: Grid) -> Group:
    group = Group("timing", [], attributes=[
        Attribute("related_pin", EscapedString(tables.pin)),
        Attribute("timing_sense", tables.sense),
        Attribute("timing_type", tables.kind),
    ])
    template = delay_template(grid)
    for edge in ("rise", "fall"):
        if edge in tables.delay:
            group.groups += [_table(f"cell_{edge}", template, grid, tables.delay[edge]),
                             _table(f"{edge}_transition", template, grid, tables.transition[edge])]
    return group


def cell_group(result: FinishedCell) -> Group:
    recipe = result.recipe
    grid = recipe.grid
    # Order the states by input vector: runs finish in any order
    leakage = {vector: watts * 1e9 for vector, watts in sorted(result.leakage.items())}
    cell = Group("cell", [result.cell], attributes=[
        Attribute("area", round(result.area, 4)),
        Attribute("cell_leakage_power", float(f"{sum(leakage.values()) / len(leakage):.6g}")),
    ])

    # Mark a cell whose outputs swing on another supply than its inputs
    highs_in = {result.rails[pin][1] for pin in recipe.inputs}
    highs_out = {result.rails[pin][1] for pin in recipe.outputs}
    if highs_in != highs_out:
        kind = "LH" if min(highs_out) > max(highs_in) else "HL"
        cell.attributes += [Attribute("is_level_shifter", "true"), Attribute("level_shifter_type", kind)]

    for vector, value in leakage.items():
        cell.groups.append(Group("leakage_power", [], attributes=[
            Attribute("when", _when(vector)), Attribute("value", float(f"{value:.6g}"))]))

    grounds = {g for _, g in recipe.inputs.values()} | {o[2] for o in recipe.outputs.values()}
    for pin in recipe.supplies:
        kind = recipe.wells.get(pin, "primary_ground" if pin in grounds else "primary_power")
        cell.groups.append(Group("pg_pin", [pin], attributes=[
            Attribute("voltage_name", pin), Attribute("pg_type", kind)]))

    by_output = {}
    for tables in result.tables:
        by_output.setdefault(tables.output, []).append(tables)

    for pin, (power, ground) in recipe.inputs.items():
        group = Group("pin", [pin], attributes=[
            Attribute("direction", "input"),
            Attribute("related_power_pin", power),
            Attribute("related_ground_pin", ground),
            *_capacitance(result.pin_capacitance[pin]),
            Attribute("max_transition", max(grid.slews_ns)),
        ])
        if "is_level_shifter" in cell:
            group.attributes.append(Attribute("level_shifter_data_pin", "true"))
        if pin in result.input_energy:
            energy = result.input_energy[pin]
            group.groups.append(Group("internal_power", [], groups=[
                _input_table("rise_power", grid, energy["rise"]),
                _input_table("fall_power", grid, energy["fall"]),
            ]))
        cell.groups.append(group)

    # List each static pin with its capacitance and no arc
    for pin, (power, ground) in recipe.static.items():
        cell.groups.append(Group("pin", [pin], attributes=[
            Attribute("direction", "input"),
            Attribute("related_power_pin", power),
            Attribute("related_ground_pin", ground),
            *_capacitance(result.pin_capacitance[pin]),
        ]))

    for pin, (function, power, ground) in recipe.outputs.items():
        group = Group("pin", [pin], attributes=[
            Attribute("direction", "inout" if pin in recipe.inout else "output"),
            Attribute("function", EscapedString(function)),
        ])
        if pin in recipe.three_state:
            group.attributes.append(Attribute("three_state", EscapedString(recipe.three_state[pin])))
        group.attributes += [Attribute("related_power_pin", power), Attribute("related_ground_pin", ground)]
        if pin in recipe.three_state:
            group.attributes += _capacitance(result.offstate_capacitance[pin])
        group.attributes.append(Attribute("max_capacitance", max(grid.loads_pf)))

        for tables in by_output.get(pin, []):
            group.groups.append(_timing(tables, grid))
            if (tables.pin, pin) in result.energy:
                energy = result.energy[(tables.pin, pin)]
                group.groups.append(Group("internal_power", [], attributes=[
                    Attribute("related_pin", EscapedString(tables.pin)),
                ], groups=[
                    _table("rise_power", energy_template(grid), grid, energy["rise"]),
                    _table("fall_power", energy_template(grid), grid, energy["fall"]),
                ]))
        cell.groups.append(group)
    return cell


def liberty_text(corner: Corner, thresholds: Thresholds, results: list[FinishedCell]) -> str:
    return header(corner, thresholds, results) + "\n" + str(library_group(corner, thresholds, results)) + "\n"
