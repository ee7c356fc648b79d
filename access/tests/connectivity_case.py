"""Connectivity check on a routed case"""

# Run by test_fixtures.py as: openroad -python -no_splash -exit connectivity_case.py JOB.json
# Routes the job's instances to their I/O pins, then prints the connectivity check's verdict on every
# net, on one net with its wire taken away, and on one net whose wire was cut in the middle.

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import odb  # noqa: E402

import openroad_fixture  # noqa: E402

job = json.loads(pathlib.Path(sys.argv[1]).read_text())
tech, design, db = openroad_fixture.read_libraries(job)
block = openroad_fixture.build(job, db)
openroad_fixture.tcl(design, f"source {job['tracks']}")
openroad_fixture.tcl(design, f"set_routing_layers -signal {job['layers']}")
openroad_fixture.tcl(design, "global_route")
openroad_fixture.tcl(design, "detailed_route -verbose 0")

# Routed as it is
nets = sorted((net for net in block.getNets() if not net.isSpecial()), key=lambda net: net.getName())
for net in nets:
    print(f"routed {net.getName()} {openroad_fixture.connected(block, net)}")

# Wire taken away
odb.dbWire.destroy(nets[0].getWire())
print(f"no wire {nets[0].getName()} {openroad_fixture.connected(block, nets[0])}")

# Wire cut: its first path alone, written again without the rest
wire = nets[1].getWire()
paths = odb.dbWirePathItr()
paths.begin(wire)
path = odb.dbWirePath()
segment = None
while segment is None and paths.getNextPath(path):
    piece = odb.dbWirePathShape()
    while segment is None and paths.getNextShape(piece):
        if not piece.shape.isVia():
            segment, layer = piece.shape, piece.layer
odb.dbWire.destroy(wire)
encoder = odb.dbWireEncoder()
encoder.begin(odb.dbWire.create(nets[1]))
encoder.newPath(layer, "ROUTED")
if segment.getDX() >= segment.getDY():
    y = (segment.yMin() + segment.yMax()) // 2
    encoder.addPoint(segment.xMin(), y)
    encoder.addPoint(segment.xMax(), y)
else:
    x = (segment.xMin() + segment.xMax()) // 2
    encoder.addPoint(x, segment.yMin())
    encoder.addPoint(x, segment.yMax())
encoder.end()
print(f"cut wire {nets[1].getName()} {openroad_fixture.connected(block, nets[1])}")
