import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))

import test_template as template  # noqa: E402


def read_macros(path=template.KIT_LEF):
    """Each macro of the cell LEF with its CLASS words and its SIZE in dbu."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise template.TemplateError(f"cannot read {path}: {error!r}") from error

    macros, name = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].replace(";", " ; ").split()
        if words[:1] == ["MACRO"] and len(words) == 2:
            name = words[1]
            macros[name] = {"class": None, "size": None}
        elif words == ["END", name]:
            name = None
        elif name and words[:1] == ["CLASS"] and macros[name]["class"] is None:
            macros[name]["class"] = tuple(word for word in words[1:] if word != ";")
        elif name and words[:1] == ["SIZE"]:
            try:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise ValueError("not SIZE width BY height ;")
                macros[name]["size"] = (template.to_dbu(words[1]), template.to_dbu(words[3]))
            except ValueError as error:
                raise template.TemplateError(f"{path}:{number}: cannot read {line.strip()!r}: {error}") from error
    if name:
        raise template.TemplateError(f"{path}: MACRO {name} has no END")
    for name, macro in macros.items():
        if macro["class"] is None or macro["size"] is None:
            raise template.TemplateError(f"{path}: MACRO {name} has no CLASS or no SIZE")
    if not macros:
        raise template.TemplateError(f"{path} has no MACRO")
    return macros


def logic_cells(macros):
    """Every core cell but the fill and decap cells, which the LEF marks CORE SPACER."""
    return sorted(name for name, macro in macros.items()
                  if macro["class"][:1] == ("CORE",) and macro["class"] != ("CORE", "SPACER"))


def edges_match(cell, width, rows):
    """Whether every band covers the cell from x = 0 to its width between the table's y edges.

    This leaves out the overhangs past the boundary and any other shapes of the layer.
    """
    inside = template.kdb.Box(0, -template.FAR, width, template.FAR)
    return all(template.band_edges(template.layer_region(cell, row.source), inside, row)
               == (row.y_from, row.y_to) for row in template.bands(rows))


def survey(table=template.TEMPLATE, lef=template.KIT_LEF, gds=template.KIT_GDS):
    """Each logic cell with how it differs from the table, and whether its bands' y edges match."""
    rows = template.read_template(table)
    site = template.read_site(lef)
    macros = read_macros(lef)
    names = logic_cells(macros)
    if not names:
        raise template.TemplateError(f"{lef} has no logic cells")
    layout, _, _ = template.read_layout(gds, names[0])
    results = {}
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise template.TemplateError(f"{gds} has no cell {name}")
        width, height = macros[name]["size"]
        wrong = template.template_faults(cell, width, rows, site)
        if height != site[1]:
            wrong.insert(0, f"LEF height {template.um(height)} um, not the {template.SITE} height")
        results[name] = (wrong, edges_match(cell, width, rows))
    return results


if __name__ == "__main__":
    try:
        results = survey()
    except template.TemplateError as error:
        sys.exit(f"template_survey: {error}")
    for name, (wrong, _) in results.items():
        print(f"{name}: {'; '.join(wrong) or 'matches'}")
    matching = sum(1 for wrong, _ in results.values() if not wrong)
    edges = sum(1 for _, match in results.values() if match)
    table = template.TEMPLATE.relative_to(template.ROOT)
    print(f"{matching} of {len(results)} logic cells match {table} in every band")
    print(f"{edges} of {len(results)} logic cells have every band at the y edges of {table}")
