import os
import subprocess
from pathlib import Path

from asaru_pulse.pulsegen import devices, model
from asaru_pulse.spice import corners, figures

ROOT = Path(__file__).resolve().parent.parent
BALANCE = 0.25


def test_sized_inverter_rises_and_falls_alike(tmp_path):
    table = corners(ROOT / "signoff/pulsegen.limits.toml")
    typical = devices.load({"tt_27_1v20": table["tt_27_1v20"]}, ROOT / "data/characterisation")["tt_27_1v20"]
    nmos = 1.0
    pmos = round(model.pmos_width(nmos, model.mobility_ratio(typical, 0.35), 1.0), 2)

    # the inverter under test is driven by a copy of itself and drives four copies
    inverter = (f"xn y a 0 0 sky130_fd_pr__nfet_01v8_lvt w={nmos} l=0.35\n"
                f"xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w={pmos} l=0.35\n")
    deck = tmp_path / "balance.sp"
    deck.write_text(
        "balance of the sized inverter\n"
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        f".subckt inverter a y vdd\n{inverter}.ends\n"
        "vdd vdd 0 1.2\nvin in 0 pulse(0 1.2 100p 50p 50p 2n 4n)\n"
        "xdrive in a vdd inverter\nxdut a y vdd inverter\n"
        + "".join(f"xload{k} y z{k} vdd inverter\n" for k in range(4))
        + ".control\ntran 1p 4.5n 0 2p\n"
        "meas tran fall_start when v(a)=0.6 rise=1\nmeas tran fall_end when v(y)=0.6 fall=1\n"
        "meas tran rise_start when v(a)=0.6 fall=1\nmeas tran rise_end when v(y)=0.6 rise=1\n"
        "let fall_ps = (fall_end - fall_start) * 1e12\nlet rise_ps = (rise_end - rise_start) * 1e12\n"
        "echo \"fall_ps = $&fall_ps\"\necho \"rise_ps = $&rise_ps\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    values = figures(result.stdout, ["fall_ps", "rise_ps"], deck)
    spread = abs(values["rise_ps"] - values["fall_ps"]) / (0.5 * (values["rise_ps"] + values["fall_ps"]))
    assert spread < BALANCE, (f"rise and fall delays differ by {spread:.0%}: rise {values['rise_ps']:.1f} ps, "
                              f"fall {values['fall_ps']:.1f} ps, with Wp = {pmos} um")
