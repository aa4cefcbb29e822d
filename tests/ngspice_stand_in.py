import os
import sys


def ngspice_on_path(folder, stdout, monkeypatch, code=0):
    """An ngspice first on PATH that prints stdout for any deck and exits with code."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stdout.txt").write_text(stdout)
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\n"
                      f"sys.stdout.write(open({str(folder / 'stdout.txt')!r}).read())\nsys.exit({code})\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
