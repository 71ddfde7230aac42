#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROW = 3780
DIE = (9600, 11340)
CELLS = [("inv0", 1920), ("inv1", 3840), ("inv2", 5760)]  # sg13g2_inv_1, A at x + 480, Y at x + 960

# ROUTES
# Every net on Metal2 and Metal3, each inverter pin reached with Via1 and the block pins on Metal3.
A = ["Metal3 ( 0 5460 ) ( 2400 * )",
     "Metal2 ( 2400 5460 ) Via2_YX",
     "Metal1 ( 2400 5460 ) Via1_XY"]
N1 = ["Metal2 ( 2880 5040 ) ( * 6300 )",
      "Metal3 ( 2880 6300 ) ( 4320 * )",
      "Metal2 ( 4320 6300 ) ( * 5460 )",
      "Metal1 ( 2880 5040 ) Via1_XY",
      "Metal2 ( 2880 6300 ) Via2_YX",
      "Metal2 ( 4320 6300 ) Via2_YX",
      "Metal1 ( 4320 5460 ) Via1_XY"]
N2 = ["Metal2 ( 4800 5040 ) ( * 6720 )",
      "Metal3 ( 4800 6720 ) ( 6240 * )",
      "Metal2 ( 6240 6720 ) ( * 5460 )",
      "Metal1 ( 4800 5040 ) Via1_XY",
      "Metal2 ( 4800 6720 ) Via2_YX",
      "Metal2 ( 6240 6720 ) Via2_YX",
      "Metal1 ( 6240 5460 ) Via1_XY"]
Y = ["Metal2 ( 6720 5040 ) ( * 7560 )",
     "Metal3 ( 6720 7560 ) ( 9600 * )",
     "Metal1 ( 6720 5040 ) Via1_XY",
     "Metal2 ( 6720 7560 ) Via2_YX",
     "Metal2 ( 6720 5040 ) RECT ( -100 0 100 155 )"]
ROUTES = {"a": A, "n1": N1, "n2": N2, "y": Y}

METAL4_WIRE = "Metal4 ( 4800 6720 ) ( 6240 * )"
VIA3 = "Metal3 ( 2880 6300 ) Via3_YX"
BLOCK_VIA3 = "Metal3 ( 2880 6300 ) via3_4_1200_440_1_3_410_410"
METAL4_PATCH = "Metal4 ( 6240 6720 ) RECT ( -100 -100 100 100 )"
METAL4_POINT = "Metal4 ( 6240 6720 )"
GENERATED_VIAS = [
    "- via3_4_1200_440_1_3_410_410 + VIARULE via3Array + CUTSIZE 190 190 + LAYERS Metal3 Via3 Metal4 "
    "+ CUTSPACING 220 220 + ENCLOSURE 50 5 95 50 + ROWCOL 1 3 ;"]

# SUPPLY
FOLLOWPINS = {"VDD": "Metal1 440 + SHAPE FOLLOWPIN ( 960 7560 ) ( 8640 7560 )",
              "VSS": "Metal1 440 + SHAPE FOLLOWPIN ( 960 3780 ) ( 8640 3780 )"}
VDD_STRAP = ["Metal4 1200 + SHAPE STRIPE ( 3000 3780 ) ( 3000 7560 )",
             "Metal5 1200 + SHAPE STRIPE ( 960 7560 ) ( 8640 7560 )",
             "Metal3 0 + SHAPE STRIPE ( 3000 7560 ) Via3_XY",
             "Metal4 0 + SHAPE STRIPE ( 3000 7560 ) Via4_XY"]


def connections(net):
    return {"a": "( PIN a ) ( inv0 A )", "n1": "( inv0 Y ) ( inv1 A )",
            "n2": "( inv1 Y ) ( inv2 A )", "y": "( inv2 Y ) ( PIN y )"}[net]


def routed(head, routes):
    if not routes:
        return [f"{head} ;"]
    lines = [head, f"  + ROUTED {routes[0]}"] + [f"  NEW {route}" for route in routes[1:]]
    lines[-1] += " ;"
    return lines


def design(name, routes=None, uses=None, supply=None, special_signals=None, pin_layer="Metal3", vias=()):
    """DEF text of three sg13g2_inv_1 in one row, with routes (net to route lines) for the signal nets."""
    routes = ROUTES if routes is None else routes
    uses = uses or {}
    supply = {"VDD": [FOLLOWPINS["VDD"]], "VSS": [FOLLOWPINS["VSS"]]} if supply is None else supply
    special_signals = special_signals or {}

    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {name} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {DIE[0]} {DIE[1]} ) ;",
             f"ROW ROW_0 CoreSite 960 {ROW} N DO 16 BY 1 STEP 480 0 ;"]
    if vias:
        lines += [f"VIAS {len(vias)} ;", *vias, "END VIAS"]
    lines += [f"COMPONENTS {len(CELLS)} ;"]
    lines += [f"- {cell} sg13g2_inv_1 + PLACED ( {x} {ROW} ) N ;" for cell, x in CELLS]
    lines += ["END COMPONENTS"]

    signal_pins = [("a", "INPUT", 0, (0, -100, 200, 100)), ("y", "OUTPUT", DIE[0], (-200, -100, 0, 100))]
    signal_pins = [pin for pin in signal_pins if pin[0] in routes or pin[0] in special_signals]
    lines += [f"PINS {len(supply) + len(signal_pins)} ;"]
    lines += [f"- {net} + NET {net} + SPECIAL + DIRECTION INOUT + USE {'POWER' if net == 'VDD' else 'GROUND'} ;"
              for net in supply]
    for net, direction, x, (left, bottom, right, top) in signal_pins:
        y = {"a": 5460, "y": 7560}[net]
        lines += [f"- {net} + NET {net} + DIRECTION {direction} + USE SIGNAL",
                  f"  + PORT + LAYER {pin_layer} ( {left} {bottom} ) ( {right} {top} ) + PLACED ( {x} {y} ) N ;"]
    lines += ["END PINS"]

    specials = [(net, "POWER" if net == "VDD" else "GROUND", "( * " + net + " )", shapes)
                for net, shapes in supply.items()]
    specials += [(net, "SIGNAL", connections(net), shapes) for net, shapes in special_signals.items()]
    if specials:
        lines += [f"SPECIALNETS {len(specials)} ;"]
        for net, use, connected, shapes in specials:
            lines += routed(f"- {net} {connected} + USE {use}", shapes)
        lines += ["END SPECIALNETS"]

    if routes:
        lines += [f"NETS {len(routes)} ;"]
        for net, route in routes.items():
            lines += routed(f"- {net} {connections(net)} + USE {uses.get(net, 'SIGNAL')}", route)
        lines += ["END NETS"]
    lines += ["END DESIGN", ""]
    return "\n".join(lines)


def with_routes(**extra):
    """The Metal2 and Metal3 routes with lines added to some nets."""
    return {net: route + extra.get(net, []) for net, route in ROUTES.items()}


def cases():
    metal3 = design("metal3")
    return {
        "metal3": metal3,
        "metal4_wire": design("metal4_wire", with_routes(n2=[METAL4_WIRE])),
        "via3": design("via3", with_routes(n1=[VIA3])),
        "block_via3": design("block_via3", with_routes(n1=[BLOCK_VIA3]), vias=GENERATED_VIAS),
        "metal4_patch": design("metal4_patch", with_routes(n2=[METAL4_PATCH])),
        "metal4_point": design("metal4_point", with_routes(n2=[METAL4_POINT])),
        "clock_metal4": design("clock_metal4", with_routes(n2=[METAL4_WIRE]), uses={"n2": "CLOCK"}),
        "pin_metal4": design("pin_metal4", pin_layer="Metal4"),
        "special_signal_metal4": design(
            "special_signal_metal4", {net: route for net, route in ROUTES.items() if net != "n2"},
            special_signals={"n2": ["Metal4 200 ( 4800 6720 ) ( 6240 6720 )"]}),
        "vdd_metal4": design("vdd_metal4", supply={"VDD": [FOLLOWPINS["VDD"]] + VDD_STRAP,
                                                    "VSS": [FOLLOWPINS["VSS"]]}),
        # Findings in both orders, across nets and within n1
        "wire_then_via": design("wire_then_via", with_routes(
            a=["Metal4 ( 0 5460 ) ( 2400 * )"], n1=["Metal4 ( 2880 6300 ) ( 4320 * )", VIA3],
            y=["Metal3 ( 6720 7560 ) Via3_YX"])),
        "via_then_wire": design("via_then_wire", with_routes(
            a=["Metal3 ( 2400 5460 ) Via3_YX"], n1=[VIA3, "Metal4 ( 2880 6300 ) ( 4320 * )"],
            y=["Metal4 ( 6720 7560 ) ( 9600 * )"])),
        # Inputs that cannot be judged
        "truncated": metal3[:metal3.index("- n2 ")],
        "garbled": metal3.replace("( 2880 6300 ) ( 4320 * )", "( 2880 6300 ) ( 4320 * ) ) 6300"),
        "unknown_layer": metal3.replace("Metal3 ( 2880 6300 ) ( 4320 * )", "Metal9 ( 2880 6300 ) ( 4320 * )"),
        "unknown_pin": metal3.replace("( inv0 Y ) ( inv1 A )", "( inv0 Y ) ( inv1 Z )"),
        "miscounted_nets": metal3.replace("NETS 4 ;", "NETS 5 ;"),
        "undefined_property": metal3.replace("( inv1 A ) + USE SIGNAL", "( inv1 A ) + USE SIGNAL + PROPERTY length 3"),
        "no_nets": design("no_nets", routes={}, supply={}),
        "supply_only": design("supply_only", routes={}),
        "unrouted": design("unrouted", {net: [] for net in ROUTES}),
    }


def write_cases(folder):
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, text in cases().items():
        paths[name] = folder / f"signal_layers_{name}.def"
        paths[name].write_text(text)
    return paths


def write_odb_without_block(path, tech_lef):
    import odb

    database = odb.dbDatabase.create()
    odb.read_lef(database, str(tech_lef))
    if database.getTech() is None or database.getChip() is not None:
        raise SystemExit(f"cannot make a technology-only database from {tech_lef}")
    odb.write_db(database, str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, nargs="?", help="where the DEF cases go")
    parser.add_argument("--odb-without-block", type=Path, help="run under `openroad -python`")
    parser.add_argument("--tech-lef", type=Path)
    arguments = parser.parse_args()
    if arguments.odb_without_block:
        write_odb_without_block(arguments.odb_without_block, arguments.tech_lef)
    elif arguments.folder:
        for path in write_cases(arguments.folder).values():
            print(path)
    else:
        parser.error("give a folder, or --odb-without-block with --tech-lef")
    sys.stdout.flush()


if __name__ == "__main__":
    main()
