"""Types out the test inputs of tests/test_coupling.py (run from this folder)."""

CLOCKS = ["trk", "trkb", "dl1", "ck1", "ck1b", "ck2", "ck2b"]
HEAD = ".subckt sh_tia_amp vdd vss trk vbn\n"
# every clock and vbn has a capacitor to vss, so that each net is seen
GROUNDED = "".join(f"Cg{i} {net} vss 1e-15\n" for i, net in enumerate(CLOCKS + ["vbn"]))


def write(name, note, caps, nets=GROUNDED):
    with open(name, "w") as handle:
        handle.write(f"* {note}; a test input for blocks/sh_tia/coupling.py, typed out by make_cases.py\n")
        handle.write(HEAD + nets + "".join(caps) + ".ends sh_tia_amp\n")


write("under.spice", "clocks into vbn 0.99 fF in all, ck1 0.3 fF into dp and 0.1 fF into dn",
      ["C0 ck2 vbn 4.9e-16\n", "C1 ck1b vbn__3 5e-16\n", "C2 ck1 dp 3e-16\n", "C3 dn ck1 1e-16\n"])
write("over.spice", "clocks into vbn 1.01 fF in all", ["C0 ck2 vbn 5.1e-16\n", "C1 ck1b__2 vbn 5e-16\n"])
write("garbled.spice", "a value that cannot be read (0.5.3e-15)", ["C0 ck2 vbn 0.5.3e-15\n"])
write("no_ck2.spice", "no capacitor on ck2",
      ["C0 ck1 vbn 1e-16\n"], GROUNDED.replace("ck2 vss", "ck2x vss"))
