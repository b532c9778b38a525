import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plot_s3_sweep  # noqa: E402
import s3_sweep  # noqa: E402

GOOD = "width_um,s3_cv2,topup_cv2,energy_cv2\n32,0.30,0.30,1.1\n20,0.22,0.40,1.2\n26,0.26,0.33,1.1\n"


def test_sweep_is_sorted_and_least_sum_found(tmp_path, capsys):
    (tmp_path / "sweep.csv").write_text(GOOD)
    rows = plot_s3_sweep.read_sweep(tmp_path / "sweep.csv")
    assert [row[0] for row in rows] == [20, 26, 32]
    assert plot_s3_sweep.main([str(tmp_path / "sweep.csv"), str(tmp_path / "sweep.png")]) == 0
    assert "least sum at 26 um" in capsys.readouterr().out
    assert (tmp_path / "sweep.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [
    "",
    "width_um,s3_cv2\n20,0.2\n26,0.3\n",
    "width_um,s3_cv2,topup_cv2\n20,0.2,nonsense\n26,0.3,0.3\n",
    "width_um,s3_cv2,topup_cv2\n20,0.2\n26,0.3,0.3\n",
    "width_um,s3_cv2,topup_cv2\n20,0.2,nan\n26,0.3,0.3\n",
    "width_um,s3_cv2,topup_cv2\n20,0.2,0.4\n",
])
def test_missing_or_garbled_sweep_fails(tmp_path, text):
    (tmp_path / "sweep.csv").write_text(text)
    assert plot_s3_sweep.main([str(tmp_path / "sweep.csv"), str(tmp_path / "sweep.png")]) == 1
    assert not (tmp_path / "sweep.png").exists()


def test_absent_sweep_fails(tmp_path):
    assert plot_s3_sweep.main([str(tmp_path / "none.csv"), str(tmp_path / "sweep.png")]) == 1


def test_width_goes_on_the_switch_alone():
    top = "xtim A B timing\nxs3 OUT LX CER S3ON RAILHI FW VDD_S3 VSS s3_switch w=28\nxcl OUT S1 clamp\n"
    lines = s3_sweep.top_with_width(top, 32).splitlines()
    assert lines[1].endswith("s3_switch w=32") and lines[1].count("w=") == 1
    assert lines[0] == "xtim A B timing" and lines[2] == "xcl OUT S1 clamp"
    with pytest.raises(s3_sweep.SweepError):
        s3_sweep.top_with_width("xtim A B timing\n", 32)


def test_energy_figures_must_all_be_there():
    assert s3_sweep.figures("s3_cv2 = 0.3\ntopup_cv2 = 0.3\nenergy_cv2 = 1\n", "log")["topup_cv2"] == 0.3
    with pytest.raises(s3_sweep.SweepError):
        s3_sweep.figures("s3_cv2 = 0.3\nenergy_cv2 = 1\n", "log")
    with pytest.raises(s3_sweep.SweepError):
        s3_sweep.figures("s3_cv2 = 0.3\ntopup_cv2 = x\nenergy_cv2 = 1\n", "log")
