import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/sram_seq.sv", ROOT / "benches/sram_bench.sv", ROOT / "tests/cases/ideal_memory.sv"]


def run_bench(tmp_path, *defines):
    binary = tmp_path / "bench.vvp"
    flags = [f"-D{define}" for define in defines]
    subprocess.run(["iverilog", "-g2012", *flags, "-s", "ideal_memory", "-o", binary, *SOURCES], check=True)
    text = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_clean_memory_reads_back_every_bit(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["errors"] == 0
    assert figures["reads_done"] == 64


def test_stuck_bit_counts_one_bit_per_word_of_ones(tmp_path):
    # 64 reads, half of them of all-ones words, so bit 3 stuck at 0 misses 32 bits.
    assert run_bench(tmp_path, "STUCK_BIT3")["errors"] == 32


def test_unknown_output_counts_every_bit(tmp_path):
    assert run_bench(tmp_path, "SILENT")["errors"] == 512


def test_unique_data_catches_stuck_bit(tmp_path):
    # Address-unique data {~addr[2:0], addr[4:0]} has bit 3 set in 16 of the 32 words, read twice.
    figures = run_bench(tmp_path, "UNIQUE")
    assert figures["unique_errors"] == 0
    assert figures["reads_done"] == 64
    assert run_bench(tmp_path, "UNIQUE", "STUCK_BIT3")["unique_errors"] == 32


def test_unique_code_changes_only_while_rd_is_low(tmp_path):
    assert run_bench(tmp_path, "UNIQUE")["code_changes_in_read"] == 0


@pytest.mark.parametrize("delay, margin", [(0.5, 14.5), (2.0, 13.0)])
def test_capture_margin_follows_output_delay(tmp_path, delay, margin):
    # sae rises at E0, and capture is at E3, three 5 ns periods later.
    assert run_bench(tmp_path, f"Q_DELAY={delay}")["capture_margin_ns"] == pytest.approx(margin, abs=1e-3)
