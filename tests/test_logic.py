"""pump_control's directed test in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_pump_control_event_table(tmp_path):
    image = tmp_path / "pump_control_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/pump_control.sv"),
                    str(ROOT / "tests/logic/pump_control_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    counts = re.search(r"pump_control: (\d+) passed, (\d+) failed", done.stdout)
    assert counts, done.stdout + done.stderr
    assert int(counts[1]) > 100 and int(counts[2]) == 0, done.stdout
