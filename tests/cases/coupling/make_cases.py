"""Types out the test inputs of tests/test_coupling.py (run from this folder)."""

CLOCKS = ["trk", "trkb", "dl1", "ck1", "ck1b", "ck2", "ck2b"]
QUIET = ["gp", "gn", "cp", "cn", "dp", "dn", "xp", "xn", "xsp", "xsn"]
HEAD = ".subckt sh_tia_amp vdd vss trk vbn\n"
NOTE = "a test input for blocks/sh_tia/coupling.py, typed out by make_cases.py"
ROW = "layout:sh_tia_amp:clock_halves"
# every clock, vbn and quiet net has a capacitor to vss, so that each net is seen
GROUNDED = "".join(f"Cg{i} {net} vss 1e-15\n" for i, net in enumerate(CLOCKS + ["vbn"] + QUIET))


def write(name, note, caps, nets=GROUNDED):
    with open(name, "w") as handle:
        handle.write(f"* {note}; {NOTE}\n")
        handle.write(HEAD + nets + "".join(caps) + ".ends sh_tia_amp\n")


def pending(name, rows):
    with open(name, "w") as handle:
        handle.write(f"# {NOTE}\n" + "".join(f"{key:<30} {reason}\n" for key, reason in rows))


# netlists
write("under.spice", "clocks into vbn 0.99 fF in all, ck1 0.3 fF into dp and 0.1 fF into dn",
      ["C0 ck2 vbn 4.9e-16\n", "C1 ck1b vbn__3 5e-16\n", "C2 ck1 dp 3e-16\n", "C3 dn ck1 1e-16\n"])
write("over.spice", "clocks into vbn 1.01 fF in all", ["C0 ck2 vbn 5.1e-16\n", "C1 ck1b__2 vbn 5e-16\n"])
write("over_and_halves.spice", "clocks into vbn 1.01 fF in all, ck2 1.44 fF into dp and 0.34 fF into dn",
      ["C0 ck2 vbn 5.1e-16\n", "C1 ck1b__2 vbn 5e-16\n", "C2 ck2 dp 1.44e-15\n", "C3 ck2 dn 3.4e-16\n"])
write("halves.spice", "the halves at the limit: ck1 into dp/dn 0.35/0.3 fF (dp in two pieces), "
      "ck2 into xsp/xsn 0.3/0.35, ck2b into cp/cn 0.451/0.4, ck1b into gp/gn 0.4/0.451",
      ["C0 ck1 dp__1 1e-16\n", "C1 dp__2 ck1 2.5e-16\n", "C2 ck1 dn 3e-16\n",
       "C3 ck2 xsp 3e-16\n", "C4 xsn ck2 3.5e-16\n",
       "C5 ck2b cp 4.51e-16\n", "C6 ck2b cn 4e-16\n",
       "C7 ck1b gp 4e-16\n", "C8 gn ck1b 4.51e-16\n"])
write("balanced.spice", "clocks into vbn 0.5 fF, ck1 0.2 fF into both dp and dn",
      ["C0 ck2 vbn 5e-16\n", "C1 ck1 dp 2e-16\n", "C2 dn ck1 2e-16\n"])
write("wiring.spice", "wiring of the pairs: dp in two pieces with 5 fF between them and 2 fF to node 0, "
      "0.5 fF from a piece of dn to vdd, 0.3 fF from xp to xn, 1.2 fF from a piece of xn to vdd",
      ["C0 dp__1 dp__2 5e-15\n", "C1 dp__1 0 2e-15\n", "C2 dn__2 vdd 5e-16\n",
       "C3 xp xn 3e-16\n", "C4 xn__1 vdd 1.2e-15\n"])
write("garbled.spice", "a value that cannot be read (0.5.3e-15)", ["C0 ck2 vbn 0.5.3e-15\n"])
write("no_value.spice", "a capacitor line without its value", ["C0 ck2 vbn 5e-16\n", "C1 ck1 dp\n"])
write("no_ck2.spice", "no capacitor on ck2",
      ["C0 ck1 vbn 1e-16\n"], GROUNDED.replace("ck2 vss", "ck2x vss"))
write("no_xsn.spice", "no capacitor on xsn",
      ["C0 ck1 vbn 1e-16\n"], GROUNDED.replace("xsn vss", "xsnx vss"))

# pending lists
pending("listed.pending", [("sh_tia:spec:thd_hold", "a row of signoff"),
                           (ROW, "the halves differ by more than 0.05 fF")])
pending("unlisted.pending", [("sh_tia:spec:thd_hold", "a row of signoff"),
                             (ROW + ":ck2", "a key that only starts like the row"),
                             ("layout:centroid:amp_s2", f"names {ROW} in its reason only")])
