import argparse
import gzip
import os
import sys
from pathlib import Path

SUPPLY = ("POWER", "GROUND")
PASS, FOUND, ERROR = 0, 1, 2


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


def finish(status, verdict):
    # OpenROAD's Python turns every sys.exit, even sys.exit(0), into status 1 with a traceback.
    print(verdict)
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(status)


# READING

def check_def_text(path):
    """Faults that OpenROAD's DEF reader lets through without a word."""
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rt", errors="replace") as file:
            tokens = " ".join(line.split("#")[0] for line in file).split()
    except (OSError, EOFError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    # Cut short
    if tokens[-2:] != ["END", "DESIGN"]:
        raise CheckError(f"{path} does not end with END DESIGN")

    # Nets missing or added inside a section
    for section in ("NETS", "SPECIALNETS"):
        heads = [index for index in range(1, len(tokens) - 2)
                 if tokens[index] == section and tokens[index - 1] != "END" and tokens[index + 2] == ";"]
        for head in heads:
            if not tokens[head + 1].isdigit():
                raise CheckError(f"{path}: cannot read the count of {section}")
            try:
                end = tokens.index("END", head + 3)
                while tokens[end + 1] != section:
                    end = tokens.index("END", end + 1)
            except (ValueError, IndexError):
                raise CheckError(f"{path}: {section} has no END {section}") from None
            count, statement_start = 0, True
            for token in tokens[head + 3:end]:
                if statement_start and token == "-":
                    count += 1
                statement_start = token == ";"
            if count != int(tokens[head + 1]):
                raise CheckError(f"{path} declares {tokens[head + 1]} {section} but holds {count}")


def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return path


def read_block(arguments):
    try:
        import openroad
    except ImportError:
        raise CheckError("the openroad module is missing, so run under `openroad -python`") from None

    tech = openroad.Tech()
    design = openroad.Design(tech)
    logger = design.getLogger()
    warnings = logger.getWarningCount()
    try:
        if arguments.odb:
            if arguments.lef:
                raise CheckError("--lef goes with --def, since an ODB holds its own LEF data")
            design.readDb(str(need_file(arguments.odb)))
        else:
            if not arguments.lef:
                raise CheckError("a DEF needs its LEF files (--lef)")
            lefs = [need_file(path) for path in arguments.lef]
            design_def = need_file(arguments.design_def)
            check_def_text(design_def)
            for lef in lefs:
                tech.readLef(str(lef))
            design.readDef(str(design_def))
    except RuntimeError as error:
        raise CheckError(f"OpenROAD cannot read the design: {error}") from None

    # A reader that warns has skipped or changed something it read.
    warned = logger.getWarningCount() - warnings
    if warned:
        raise CheckError(f"OpenROAD gave {warned} warnings while reading the design")

    block = design.getBlock()
    if block is None:
        raise CheckError("the database holds no block")
    return tech, design, block


def top_layer(block, name):
    layer = block.getTech().findLayer(name)
    if layer is None:
        raise CheckError(f"the technology has no layer {name}")
    if layer.getType() != "ROUTING":
        raise CheckError(f"{name} is a {layer.getType()} layer, not a routing layer")
    return layer


# SHAPES OF SIGNAL NETS

def microns(block, x, y):
    dbu = block.getDbUnitsPerMicron()
    return f"({x / dbu:.3f}, {y / dbu:.3f})"


def via_shape(block, via, x, y):
    """A via is named by its cut layer and judged by its upper layer."""
    top = via.getTopLayer()
    return (top.getLowerLayer().getName(), top,
            f"via {via.getName()} ({via.getBottomLayer().getName()} to {top.getName()}) at {microns(block, x, y)}")


def box_text(block, kind, box):
    return f"{kind} {microns(block, box.xMin(), box.yMin())} to {microns(block, box.xMax(), box.yMax())}"


def wire_shapes(block, net):
    import odb

    decoder = odb.dbWireDecoder
    paths = (decoder.PATH, decoder.JUNCTION, decoder.SHORT, decoder.VWIRE, decoder.END_DECODE)
    wire = decoder()
    wire.begin(net.getWire())
    layer = point = start = None

    def anchor(kind):
        if point is None:
            raise CheckError(f"net {net.getName()} has a {kind} with no point before it")
        return point

    while True:
        opcode = wire.next()
        if opcode in paths:
            # A path that ends at its first point is reported as that point.
            if start is not None:
                yield layer.getName(), layer, f"point at {microns(block, *start)}"
            if opcode == decoder.END_DECODE:
                return
            layer, point, start = wire.getLayer(), None, None
        elif opcode in (decoder.POINT, decoder.POINT_EXT):
            x, y = wire.getPoint()[:2]
            if point is None:
                start = (x, y)
            else:
                yield layer.getName(), layer, f"wire from {microns(block, *point)} to {microns(block, x, y)}"
                start = None
            point = (x, y)
        elif opcode in (decoder.VIA, decoder.TECH_VIA):
            via = wire.getVia() if opcode == decoder.VIA else wire.getTechVia()
            yield via_shape(block, via, *anchor("via"))
            layer, start = wire.getLayer(), None
        elif opcode == decoder.RECT:
            # The Python binding cannot return the patch's offsets, so its anchor point stands in.
            yield layer.getName(), layer, f"patch at {microns(block, *anchor('patch'))}"
            start = None


def special_shapes(block, net):
    for special in net.getSWires():
        for box in special.getWires():
            if box.isVia():
                # OpenROAD's Python gives the via's centre as a list [x, y]
                x, y = box.getViaXY()
                yield via_shape(block, box.getTechVia() or box.getBlockVia(), x, y)
            else:
                yield box.getTechLayer().getName(), box.getTechLayer(), box_text(block, "special wire", box)


def pin_shapes(block, net):
    for terminal in net.getBTerms():
        for pin in terminal.getBPins():
            for box in pin.getBoxes():
                yield box.getTechLayer().getName(), box.getTechLayer(), box_text(block, f"pin {terminal.getName()}", box)


def check(block, limit):
    nets = list(block.getNets())
    if not nets:
        raise CheckError(f"block {block.getName()} has no nets")
    signals = [net for net in nets if net.getSigType() not in SUPPLY]
    if not signals:
        raise CheckError(f"block {block.getName()} has no signal nets")
    if not any(net.getWire() is not None or list(net.getSWires()) for net in signals):
        raise CheckError(f"no signal net of block {block.getName()} is routed")

    shapes, findings = 0, []
    for net in signals:
        found = list(special_shapes(block, net)) + list(pin_shapes(block, net))
        if net.getWire() is not None:
            found = list(wire_shapes(block, net)) + found
        shapes += len(found)
        findings += [(net.getName(), name, text) for name, layer, text in found
                     if layer.getNumber() > limit.getNumber()]
    return len(signals), shapes, findings


def main():
    parser = Parser()
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--odb", help="routed OpenROAD database")
    source.add_argument("--def", dest="design_def", help="routed DEF, read with the --lef files")
    parser.add_argument("--lef", action="append", help="technology LEF first, then the cells' LEFs")
    parser.add_argument("--top-layer", default="Metal3", help="highest layer a signal may use")
    try:
        arguments = parser.parse_args()
        # The database lives only as long as the Tech and Design objects, so both are kept.
        tech, design, block = read_block(arguments)
        limit = top_layer(block, arguments.top_layer)
        signals, shapes, findings = check(block, limit)
    except CheckError as error:
        finish(ERROR, f"SIGNAL LAYERS ERROR: {error}")
    except Exception as error:
        finish(ERROR, f"SIGNAL LAYERS ERROR: {type(error).__name__}: {error}")

    for net, layer, text in findings:
        print(f"FOUND net {net} on {layer}: {text}")
    top = limit.getName()
    if findings:
        nets = len({net for net, _, _ in findings})
        finish(FOUND, f"SIGNAL LAYERS FAIL: {len(findings)} of {shapes} shapes in {block.getName()} are above {top}, "
                      f"on {nets} of {signals} signal nets")
    finish(PASS, f"SIGNAL LAYERS PASS: {shapes} shapes of {signals} signal nets in {block.getName()}, none above {top}")


if __name__ == "__main__":
    main()
