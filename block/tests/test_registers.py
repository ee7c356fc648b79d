"""Register check tests"""

import unittest

from test_checks import CASES, CHECK, openroad

NETLIST = CASES / "registers.v"
FLOP = "cairn_tspcdff_1"


def registers(top, flop=FLOP, netlist=NETLIST):
    """Exit status and output of block/check.tcl's register check on one module."""
    print(f"\nregister check of {top} against {flop}", flush=True)
    return openroad(CHECK, {"CAIRN_CHECK": "registers", "CAIRN_NETLIST": netlist, "CAIRN_TOP": top,
                            "CAIRN_FLOP": flop})


class Registers(unittest.TestCase):

    def test_every_register_named_passes(self):
        status, output = registers("all_named")
        self.assertEqual(status, 0, output)
        self.assertIn("check: register first_flop is cairn_tspcdff_1", output)
        self.assertIn("check: register second_flop is cairn_tspcdff_1", output)
        self.assertIn("check: registers passed", output)

    def test_one_register_of_another_cell_fails(self):
        status, output = registers("one_other")
        self.assertEqual(status, 1, output)
        self.assertIn("check: register kit_flop is sg13g2_dfrbpq_1, not cairn_tspcdff_1", output)
        self.assertIn("check: registers failed with 1 faults", output)

    def test_latch_among_the_flip_flops_fails(self):
        status, output = registers("one_latch")
        self.assertEqual(status, 1, output)
        self.assertIn("check: register latch is cairn_tspclath_1, not cairn_tspcdff_1", output)

    def test_register_of_another_cell_in_a_submodule_fails(self):
        status, output = registers("nested_other")
        self.assertEqual(status, 1, output)
        self.assertIn("check: register stage/kit_flop is sg13g2_dfrbpq_1, not cairn_tspcdff_1", output)

    def test_no_register_of_the_named_cell_fails(self):
        status, output = registers("none_named")
        self.assertEqual(status, 1, output)
        self.assertIn("check: no register is cairn_tspcdff_1", output)
        self.assertIn("check: registers failed with 3 faults", output)

    def test_no_register_at_all_fails(self):
        status, output = registers("no_register")
        self.assertEqual(status, 1, output)
        self.assertIn("check: no register is cairn_tspcdff_1", output)

    def test_kit_flip_flop_named_passes_on_its_own_netlist(self):
        status, output = registers("none_named", flop="sg13g2_dfrbpq_1")
        self.assertEqual(status, 0, output)

    def test_missing_netlist_fails(self):
        missing = CASES / "no_such_netlist.v"
        status, output = registers("all_named", netlist=missing)
        self.assertEqual(status, 1, output)
        self.assertIn(f"check: cannot read {missing}", output)

    def test_unknown_module_fails(self):
        status, output = registers("no_such_module")
        self.assertEqual(status, 1, output)
        self.assertIn("check: cannot link no_such_module", output)


if __name__ == "__main__":
    unittest.main()
