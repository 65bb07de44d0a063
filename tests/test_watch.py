import sys

from locfa import watch


def test_progress_lines_are_echoed_and_the_status_returned(tmp_path, capsys):
    log = tmp_path / "run.log"
    script = (f"import time; f = open({str(log)!r}, 'w'); "
              "[(f.write(f'progress: {n}\\nother {n}\\n'), f.flush(), time.sleep(0.2)) for n in range(3)]; "
              "raise SystemExit(3)")
    status = watch.main(["--log", str(log), "--every", "0.05", "--", sys.executable, "-c", script])
    assert status == 3
    assert capsys.readouterr().out.splitlines() == ["progress: 0", "progress: 1", "progress: 2"]


def test_a_stale_log_is_not_echoed(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("progress: old\n")
    assert watch.main(["--log", str(log), "--every", "0.05", "--", sys.executable, "-c", "pass"]) == 0
    assert capsys.readouterr().out == ""
