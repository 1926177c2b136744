#!/usr/bin/env python3
"""Device stress of the VCO and its divider load at the largest tank swing."""

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import netlist_devices, read_wrdata, terminal_stress  # noqa: E402

ROOT = HERE.parent
VCO = ROOT / "circuits" / "vco.spice"

Q_HIGH = 12
WINDOW_LOW = 0.35
WINDOW_TOP_MARGIN = 0.45
RUN = 80e-9
STEP = 4e-12

DUT = """xvco tap_p tap_n vctrl band0 band1 band2 band3 ibias en vdd 0 vco q={q}
xdiv tap_p tap_n i_p i_n q_p q_n ibias_div en vdd 0 div2_iq""".format(q=Q_HIGH)


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"stress: {name} is not set")
    return value


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    rundir.mkdir(parents=True, exist_ok=True)

    text = Path(netlist).read_text() + "\n" + VCO.read_text()
    devices = [(path, nodes) for path, nodes in netlist_devices(text, DUT.splitlines())
               if not path.startswith("xvco.xcoil.")]
    nodes = sorted({node for _, terminals in devices for node in terminals if node != "0"})

    # band 0 and the highest band, each at both window ends
    top = vdd - WINDOW_TOP_MARGIN
    cases = [(0, WINDOW_LOW), (0, top), (15, WINDOW_LOW), (15, top)]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(nodes)]
    paths = []
    for band, vc in cases:
        for bit in range(4):
            control.append(f"alterparam band{bit}={vdd if band >> bit & 1 else 0}")
        path = rundir / f"stress_band{band:02d}_{vc:.2f}.txt"
        paths.append(path)
        control += [f"alterparam control={vc:.4f}", "reset",
                    f"tran {STEP:g} {RUN:g} 0 {STEP:g}",
                    f"wrdata {path} " + " ".join(nodes), "destroy all"]
    control.append("quit")

    deck = rundir / "stress.sp"
    deck.write_text(f"""* VCO and divider device stress
.include "{header}"
.include "{netlist}"
.include "{VCO}"

vsupply vdd 0 {vdd}
ibias vdd ibias 20u
idiv vdd ibias_div 20u
ven en 0 {vdd}
vband0 band0 0 {{band0}}
vband1 band1 0 {{band1}}
vband2 band2 0 {{band2}}
vband3 band3 0 {{band3}}
vcontrol vcontrol 0 {{control}}
rcontrol vcontrol vctrl 10k
ccontrol vctrl 0 1.6p
.param band0=0 band1=0 band2=0 band3=0 control={vdd / 2}

{DUT}
ci_p i_p 0 40f
ci_n i_n 0 40f
cq_p q_p 0 40f
cq_n q_n 0 40f
ikick tap_p tap_n pulse(0 2m 20p 10p 10p 40p)

.control
{chr(10).join(control)}
.endc
.end
""")
    log = rundir / "stress.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"stress: ngspice exited with {result.returncode}, see {log}")

    worst = (-1.0, None, None)
    for path in paths:
        waves = read_wrdata(path)
        if waves["time"][-1] < 0.99 * RUN:
            sys.exit(f"stress: {path} stops at {waves['time'][-1]:.3g} s")
        found = terminal_stress(waves, devices)
        if found[0] > worst[0]:
            worst = found
    print(f"stress: worst {worst[1]} across {worst[2][0]} and {worst[2][1]}", file=sys.stderr)
    print(f"vmax_v = {worst[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"stress: {error}")
