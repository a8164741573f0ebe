# ----------------------------------------------------------------------------
# make_standby_cases.py   Writes the standby operating point inputs
# ----------------------------------------------------------------------------
from pathlib import Path

HERE  = Path(__file__).resolve().parent
SHUNT = 1e11

# Nodes and source currents in the form of ngspice's print all, at tt with vdd 1.2 V
NODES = {
    "bench":                                     1.2,
    "mode":                                      0.0,
    "pd":                                        1.2,
    "ref":                                       5.9158166596e-08,
    "ref_pad":                                   0.0,
    "vdd":                                       1.2,
    "vss":                                       0.0,
    "xcore.xpfd.x4.net1":                        1.19999968,
    "xcore.xsampler.one_high":                   1.9727411081e-07,
    "xcore.xsampler.one_low":                    1.1999997161,
    "n.xcore.xpfd.x4.xp0.nsg13_lv_pmos#gp":      6.5701288683e-08,
    "n.xcore.xpfd.x4.xp0.nsg13_lv_pmos#noi":     0.0,
}
FLOWS = {
    "n.xcore.xbias.xr1.nr1#flow(b_re1)":         2.1687085488e-09,
    "n.xcore.xbias.xr1.nr1#flow(b_re2)":        -2.168708135e-09,
}
CURRENTS = {
    "vbench": -8.861072848e-10,
    "vdd":    -2.423065874e-07,
    "vmode":   7.3244401527e-11,
    "vpd":    -1.178011744e-09,
    "vref":    1.6468561246e-11,
}


def text(nodes, currents, flows=FLOWS):
    """print all lines, with vvss carrying what the other sources and the shunts leave."""
    returned = sum(currents.values()) + sum(nodes.values()) / SHUNT
    rows = {**nodes, **flows, **{f"{source}#branch": value for source, value in currents.items()}}
    rows["vvss#branch"] = -returned
    return "".join(f"{name} = {value:.10e}\n" for name, value in sorted(rows.items()))


def main():
    (HERE / "standby_good.txt").write_text(text(NODES, CURRENTS))
    (HERE / "standby_above_vdd.txt").write_text(text({**NODES, "xcore.xpfd.x4.net1": 1.25}, CURRENTS))

    good = text(NODES, CURRENTS)
    unbalanced = good.replace(f"vdd#branch = {CURRENTS['vdd']:.10e}", f"vdd#branch = {1.1773980837e-05:.10e}")
    (HERE / "standby_unbalanced.txt").write_text(unbalanced)

    (HERE / "standby_garbled.txt").write_text(good.replace("vpd#branch = -1.", "vpd#branch = -x.", 1))
    (HERE / "standby_no_return.txt").write_text("".join(line + "\n" for line in good.splitlines()
                                                        if not line.startswith("vvss#branch")))


if __name__ == "__main__":
    main()
