"""Read LEF abstracts with OpenROAD after the kit's technology LEF, as a placer reads them."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TECHNOLOGY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TIMEOUT = 120  # s
PROBLEM = re.compile(r"(?m)^.*\b(ERROR|Error|WARNING ODB)\b.*$")


class ReadError(Exception):
    pass


def macros(path):
    """The names that a LEF file declares with MACRO."""
    return re.findall(r"(?m)^MACRO\s+(\S+)", path.read_text())


def script(technology, files, names):
    lines = [f"read_lef {{{technology}}}"] + [f"read_lef {{{path.resolve()}}}" for path in files]
    for name in names:
        lines.append(f"if {{[[ord::get_db] findMaster {name}] eq \"NULL\"}} {{ puts \"lef_read: no macro {name}\" }} "
                     f"else {{ puts \"lef_read: macro {name}\" }}")
    return "\n".join(lines) + "\n"


def read(files, technology=TECHNOLOGY):
    """Every file read without an error or warning of the reader, and every macro found afterwards."""
    names = []
    for path in files:
        if not path.is_file():
            raise ReadError(f"{path} does not exist")
        found = macros(path)
        if not found:
            raise ReadError(f"{path} declares no macro")
        names += found
    if not technology.is_file():
        raise ReadError(f"no technology LEF at {technology}")
    with tempfile.TemporaryDirectory(prefix="lef_read_") as folder:
        tcl = Path(folder) / "read.tcl"
        tcl.write_text(script(technology, files, names))
        try:
            done = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], cwd=folder, capture_output=True, text=True,
                                  timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ReadError(f"openroad did not run: {error}")
    log = done.stdout + done.stderr
    problems = [match[0].strip() for match in PROBLEM.finditer(log)]
    if done.returncode != 0 or problems:
        raise ReadError(f"openroad exit {done.returncode}: " + "; ".join(problems[:3]))
    found = re.findall(r"(?m)^lef_read: macro (\S+)$", log)
    missing = [name for name in names if name not in found]
    if missing:
        raise ReadError(f"macros not read: {', '.join(missing)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        names = read(args.files)
    except ReadError as error:
        print(f"lef_read: error: {error}", file=sys.stderr)
        return 2
    print(f"lef_read: OpenROAD read {len(names)} macros: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
