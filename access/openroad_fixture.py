"""Pin-access and abutment fixtures inside OpenROAD"""

# Run by access/fixtures.py as: openroad -python -no_splash -exit -threads N openroad_fixture.py JOB.json
# The job names the LEF files, the instances and what to run. The result goes to the job's result file,
# which is written only when every step has run.

import ctypes
import json
import sys

import odb
import openroad


class FixtureError(Exception):
    pass


def tcl(design, command):
    """Runs a Tcl command, raising on its error; evalTclString alone returns the message as a result."""
    status = design.evalTclString(f"catch {{{command}}} cairn_message")
    if status != "0":
        raise FixtureError(f"{command.split()[0]} failed: {design.evalTclString('set cairn_message')}")


def router_step(design, command, threads):
    """A router command on the job's threads, set just before it because the steps before reset them."""
    openroad.set_thread_count(threads)
    print(f"fixture: {command.split()[0]} on {openroad.thread_count()} threads", flush=True)
    tcl(design, command)


def read_libraries(job):
    tech = openroad.Tech()
    for lef in job["lefs"]:
        print(f"fixture: reading {lef}", flush=True)
        tech.readLef(lef)
    design = openroad.Design(tech)
    db = tech.getDB()
    if db.getTech() is None:
        raise FixtureError("no technology LEF was read")
    return tech, design, db


def master(db, name):
    found = db.findMaster(name)
    if found is None:
        raise FixtureError(f"cell {name} is in none of the LEF files read")
    return found


def signal_terms(inst):
    return [term for term in inst.getITerms() if term.getMTerm().getSigType() not in ("POWER", "GROUND")]


def build(job, db):
    chip = odb.dbChip.create(db, db.getTech())
    block = odb.dbBlock.create(chip, job["mode"])
    dbu = block.getDbUnitsPerMicron()
    die = job["die"]
    block.setDieArea(odb.Rect(*(round(v * dbu) for v in die)))

    # Supplies
    power = odb.dbNet.create(block, "VDD")
    power.setSpecial()
    power.setSigType("POWER")
    ground = odb.dbNet.create(block, "VSS")
    ground.setSpecial()
    ground.setSigType("GROUND")

    # Instances
    instances = []
    for placed in job["instances"]:
        inst = odb.dbInst.create(block, master(db, placed["master"]), placed["name"])
        inst.setOrient(placed["orient"])
        inst.setLocation(round(placed["x"] * dbu), round(placed["y"] * dbu))
        inst.setPlacementStatus("FIRM")
        instances.append((inst, placed))

    # A net on every signal pin, with an I/O pin where the job asks for one
    metal3 = db.getTech().findLayer("Metal3")
    for inst, placed in instances:
        for term in inst.getITerms():
            use = term.getMTerm().getSigType()
            if use == "POWER":
                term.connect(power)
                continue
            if use == "GROUND":
                term.connect(ground)
                continue
            if f"{inst.getName()}/{term.getMTerm().getName()}" in job.get("without_access", []):
                continue
            net = odb.dbNet.create(block, f"{inst.getName()}_{term.getMTerm().getName()}")
            term.connect(net)
    if job.get("io_pins"):
        place_io_pins(block, metal3, instances, die)
    return block


def place_io_pins(block, metal3, instances, die):
    """One Metal3 I/O pin for each signal net, on the die edge nearer its cell, each on a track of its own."""
    # The platform's Metal3 tracks are 0.48 um apart, and Metal3's least width is 0.2 um
    dbu = block.getDbUnitsPerMicron()
    pitch = round(0.48 * dbu)
    half_width = round(0.1 * dbu)
    middle = (die[0] + die[2]) / 2 * dbu
    used = set()
    for inst, placed in instances:
        box = inst.getBBox()
        left = (box.xMin() + box.xMax()) / 2 < middle
        for term in signal_terms(inst):
            track = box.yMin() // pitch + 1
            while (left, track) in used:
                track += 1
            used.add((left, track))
            y = track * pitch
            if y + half_width > die[3] * dbu:
                raise FixtureError("the die has no free Metal3 track left for an I/O pin")
            net = term.getNet()
            pin = odb.dbBTerm.create(net, net.getName())
            pin.setIoType("INOUT")
            shape = odb.dbBPin.create(pin)
            x0 = round(die[0] * dbu) if left else round(die[2] * dbu) - 2 * half_width
            odb.dbBox.create(shape, metal3, x0, y - half_width, x0 + 2 * half_width, y + half_width)
            shape.setPlacementStatus("FIRM")


def pin_access_lists(mpin, by_address):
    """Access points of a master pin for each pin-access index, read from the vector that getPinAccess returns."""
    # dbMPin.getPinAccess returns std::vector<std::vector<dbAccessPoint*>>, which this build does not
    # wrap for Python. Its libstdc++ layout is three pointers (start, finish, end of storage).
    holder = mpin.getPinAccess()
    address = int(holder)
    pointer = ctypes.c_void_p
    start = pointer.from_address(address).value or 0
    finish = pointer.from_address(address + 8).value or 0
    lists = []
    for inner in range(start, finish, 24):
        first = pointer.from_address(inner).value or 0
        last = pointer.from_address(inner + 8).value or 0
        points = []
        for slot in range(first, last, 8):
            found = by_address.get(pointer.from_address(slot).value)
            if found is None:
                raise FixtureError(f"an access point of {mpin.getMTerm().getName()} is not in the block's list")
            points.append(found)
        lists.append(points)
    return lists


def access_points(block):
    """Access points and the preferred one for every signal pin of every instance."""
    by_address = {int(point.this): point for point in block.getAccessPoints()}
    cache = {}
    result = {}
    for inst in block.getInsts():
        index = inst.getPinAccessIdx()
        pins = {}
        for term in signal_terms(inst):
            if term.getNet() is None:
                continue
            points = []
            for mpin in term.getMTerm().getMPins():
                if mpin not in cache:
                    cache[mpin] = pin_access_lists(mpin, by_address)
                lists = cache[mpin]
                if 0 <= index < len(lists):
                    points.extend(lists[index])
            preferred = term.getPrefAccessPoints()
            known = {int(point.this) for point in points}
            for point in preferred:
                if int(point.this) not in known:
                    raise FixtureError(f"the preferred access point of {inst.getName()}/{term.getMTerm().getName()} "
                                       "is not among its pin-access index's points")
            pins[term.getMTerm().getName()] = {
                "access_points": [describe(point) for point in points],
                "preferred": len(preferred) > 0,
            }
        result[inst.getName()] = pins
    return result


def describe(point):
    x, y = point.getPoint()
    return {"x": x, "y": y, "layer": point.getLayer().getName()}


def drc_markers(block):
    category = block.findMarkerCategory("DRC")
    if category is None:
        return None
    return category.getMarkerCount()


def box_rect(box):
    return (box.xMin(), box.yMin(), box.xMax(), box.yMax())


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def placed_rect(transform, box):
    """A master's box where the instance puts it; dbTransform.apply takes points only in this build's Python."""
    low = odb.Point(box.xMin(), box.yMin())
    high = odb.Point(box.xMax(), box.yMax())
    transform.apply(low)
    transform.apply(high)
    return (min(low.x(), high.x()), min(low.y(), high.y()), max(low.x(), high.x()), max(low.y(), high.y()))


def connected(block, net):
    """Whether the net's routed shapes join all its pins, by touching shapes layer by layer."""
    boxes = []
    terminals = []
    for term in net.getITerms():
        transform = term.getInst().getTransform()
        first = len(boxes)
        for mpin in term.getMTerm().getMPins():
            for shape in mpin.getGeometry():
                layer = shape.getTechLayer()
                if layer is None:
                    continue
                boxes.append((layer.getName(), placed_rect(transform, shape), None))
        terminals.append(range(first, len(boxes)))
    for term in net.getBTerms():
        first = len(boxes)
        for pin in term.getBPins():
            for shape in pin.getBoxes():
                boxes.append((shape.getTechLayer().getName(), box_rect(shape), None))
        terminals.append(range(first, len(boxes)))
    wire = net.getWire()
    if wire is None:
        return False
    via = 0
    paths = odb.dbWirePathItr()
    paths.begin(wire)
    path = odb.dbWirePath()
    while paths.getNextPath(path):
        piece = odb.dbWirePathShape()
        while paths.getNextShape(piece):
            shape = piece.shape
            if shape.isVia():
                via += 1
                definition = shape.getTechVia() or shape.getVia()
                x, y = piece.point.x(), piece.point.y()
                for part in definition.getBoxes():
                    rect = (part.xMin() + x, part.yMin() + y, part.xMax() + x, part.yMax() + y)
                    boxes.append((part.getTechLayer().getName(), rect, via))
            else:
                boxes.append((piece.layer.getName(), box_rect(shape), None))

    # Union of touching shapes
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(i, j):
        parent[find(i)] = find(j)

    for i, (layer_i, rect_i, via_i) in enumerate(boxes):
        for j in range(i):
            layer_j, rect_j, via_j = boxes[j]
            if via_i is not None and via_i == via_j:
                join(i, j)
            elif layer_i == layer_j and touch(rect_i, rect_j):
                join(i, j)
    # A pin's shapes are one terminal, joined inside the cell
    for terminal in terminals:
        if len(terminal) == 0:
            return False
        for i in terminal:
            join(i, terminal[0])
    roots = {find(terminal[0]) for terminal in terminals}
    return len(roots) == 1


def run(job):
    tech, design, db = read_libraries(job)
    block = build(job, db)
    print(f"fixture: {len(job['instances'])} instances in a die of {job['die'][2]} by {job['die'][3]} um", flush=True)

    # Tracks and routing layers of the block's platform
    tcl(design, f"source {job['tracks']}")
    tcl(design, f"set_routing_layers -signal {job['layers']}")

    result = {"version": openroad.openroad_version(), "cell": job["cell"]}
    if job["mode"] == "pin_access":
        router_step(design, "pin_access", job["threads"])
        result["pins"] = access_points(block)
    else:
        router_step(design, "global_route", job["threads"])
        iterations = f" -droute_end_iter {job['iterations']}" if job.get("iterations") else ""
        router_step(design, f"detailed_route -output_drc {job['drc_report']} -verbose 1{iterations}", job["threads"])
        if job.get("odb"):
            design.writeDb(job["odb"])
        result["pins"] = access_points(block)
        result["markers"] = drc_markers(block)
        result["unrouted"] = sorted(net.getName() for net in block.getNets()
                                    if not net.isSpecial() and not connected(block, net))

    with open(job["result"], "w") as out:
        json.dump(result, out)
    print(f"fixture: wrote {job['result']}", flush=True)


if __name__ == "__main__":
    try:
        with open(sys.argv[1]) as source:
            run(json.load(source))
    except FixtureError as error:
        print(f"fixture: {error}", flush=True)
        sys.exit(1)
