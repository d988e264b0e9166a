"""Kit paths of the committed decks and scripts."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from latvolt.layout import kit

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("studies", "benches", "cells")
SUFFIXES = {".sp", ".spice", ".cir", ".net", ".py", ".sh", ".tcl"}
PATH_CHARS = r"\w.+~/\-"

# A sky130A folder behind a literal absolute or home path. A bare "/" before
# sky130A is let through, because it is the separator of "$PDK_ROOT"/sky130A.
TYPED_KIT = re.compile(rf"(?<![{PATH_CHARS}$}})])(?:~|/[\w.+-])[{PATH_CHARS}]*/sky130A(?![\w.+-])")

VALID_LIB = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"


class KitPathError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    if not root:
        raise KitPathError("PDK_ROOT is not set, so its typed form can't be searched for")
    return root


def typed_paths(text, root):
    """Line numbers and lines of text that type a kit path."""
    typed_root = re.compile(rf"(?<![{PATH_CHARS}]){re.escape(root)}(?![\w.+-])")
    return [(number, line) for number, line in enumerate(text.splitlines(), 1)
            if TYPED_KIT.search(line) or typed_root.search(line)]


def committed_decks(checkout):
    """Decks and scripts that git tracks under the scanned folders."""
    listing = subprocess.run(["git", "ls-files", "-z", "--", *FOLDERS], cwd=checkout,
                             capture_output=True, text=True)
    if listing.returncode != 0:
        raise KitPathError(f"git ls-files failed in {checkout}: {listing.stderr.strip()}")
    names = [name for name in listing.stdout.split("\0") if Path(name).suffix in SUFFIXES]
    if not names:
        raise KitPathError(f"no committed deck or script under {', '.join(FOLDERS)} in {checkout}")
    return [Path(checkout, name) for name in names]


def scan(checkout, root):
    """Every typed kit path in the committed decks and scripts, as path:line: text."""
    found = []
    for path in committed_decks(checkout):
        if not path.is_file():
            raise KitPathError(f"{path} is committed but missing")
        try:
            text = path.read_text(encoding="utf-8")
        except UnicodeDecodeError as error:
            raise KitPathError(f"{path} is not UTF-8 text: {error}") from error
        found += [f"{path.relative_to(checkout)}:{number}: {line.strip()}"
                  for number, line in typed_paths(text, root)]
    return found


def checkout_with(tmp_path, files):
    """A scratch git checkout holding files, all added to its index."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    for name, content in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
    subprocess.run(["git", "add", "--", *files], cwd=tmp_path, check=True)
    return tmp_path


# The project's own decks and scripts

def test_committed_decks_take_the_kit_from_pdk_root():
    root = kit_root()
    decks = committed_decks(ROOT)
    print(f"scanning {len(decks)} committed decks and scripts under {', '.join(FOLDERS)}")
    found = scan(ROOT, root)
    for line in found:
        print(f"  typed kit path: {line}")
    assert not found


# The matcher on single lines

@pytest.mark.parametrize("line", [
    ".lib /usr/local/nokit/sky130A/libs.tech/combined/sky130.lib.spice tt",
    ".lib '/usr/local/nokit/sky130A/libs.tech/combined/sky130.lib.spice' tt",
    '.lib "~/kits/sky130A/libs.tech/combined/sky130.lib.spice" ss',
    'f".lib /home/kits/sky130A/libs.tech/combined/sky130.lib.spice {corner}",',
    "set rcfile C:/kits/sky130A/libs.tech/magic/sky130A.magicrc",
    "source /usr/local/nokit/sky130A",
    ".include /a/sky130A/libs.tech/ngspice/spinit",
])
def test_typed_kit_path_caught(line):
    print(f"caught: {line!r}")
    assert typed_paths(line, "/usr/local/nokit")


@pytest.mark.parametrize("form", [
    ".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
    'PDK_ROOT = Path(os.environ.get("PDK_ROOT", "{root}"))',
    'root = "{root}/"',
    "cd {root} && ls",
])
def test_this_machines_kit_root_caught(form):
    line = form.format(root=kit_root())
    print(f"caught with this machine's PDK_ROOT: {form!r}")
    assert typed_paths(line, kit_root())


def test_other_kit_root_caught(monkeypatch):
    print("a made-up PDK_ROOT typed as a default")
    monkeypatch.setenv("PDK_ROOT", "/usr/local/nokit/")
    assert typed_paths('root = os.environ.get("PDK_ROOT", "/usr/local/nokit")', kit_root())


@pytest.mark.parametrize("line", [
    VALID_LIB,
    '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ff',
    ".lib ${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
    "XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc",
    'cp "$PDK_ROOT"/sky130A/libs.tech/ngspice/spinit .spiceinit',
    'library = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")',
    'spinit = root / "sky130A" / "libs.tech" / "ngspice" / "spinit"',
    'MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"',
    'f\'.lib "{library}" {corner["process"]}\'',
    "#!/usr/bin/env python3",
    'root = "/usr/local/nokit2"',
    "Everything is drawn in SKY130 (sky130A) with open tools.",
])
def test_kit_path_from_environment_passes(line):
    print(f"passes: {line!r}")
    assert not typed_paths(line, "/usr/local/nokit")


def test_every_typed_line_reported_in_order():
    typed = ".lib /usr/local/nokit/sky130A/libs.tech/combined/sky130.lib.spice tt"
    for lines, expected in (([typed, VALID_LIB], [1]), ([VALID_LIB, typed], [2]),
                            ([typed, VALID_LIB, typed], [1, 3])):
        print(f"typed lines at {expected}")
        found = typed_paths("\n".join(lines), "/usr/local/nokit")
        assert [number for number, _ in found] == expected


# Scratch checkouts

def test_scratch_deck_with_typed_lib_caught(tmp_path):
    print("scratch checkout with one typed deck among clean ones")
    checkout = checkout_with(tmp_path, {
        "studies/typed/deck.sp": "typed deck\n\n"
                                 ".lib /usr/local/nokit/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                                 ".end\n",
        "benches/clean.sp": f"clean deck\n\n{VALID_LIB}\n.end\n",
        "cells/gen.py": 'library = Path(root, "sky130A", "libs.tech")\n',
        "doc/notes.md": "The kit was at /usr/local/nokit/sky130A once.\n",
        "studies/notes.txt": "/usr/local/nokit/sky130A\n",
    })
    found = scan(checkout, "/usr/local/nokit")
    print(f"  found: {found}")
    assert found == ["studies/typed/deck.sp:3: .lib /usr/local/nokit/sky130A/libs.tech/combined/"
                     "sky130.lib.spice tt"]


def test_untracked_deck_not_scanned(tmp_path):
    print("a typed deck that git does not track")
    checkout = checkout_with(tmp_path, {"benches/clean.sp": f"clean deck\n\n{VALID_LIB}\n.end\n"})
    (checkout / "studies").mkdir()
    (checkout / "studies" / "scratch.sp").write_text(".lib /usr/local/nokit/sky130A/x.lib tt\n")
    assert scan(checkout, "/usr/local/nokit") == []


def test_missing_committed_deck_fails(tmp_path):
    print("a committed deck deleted from the working tree")
    checkout = checkout_with(tmp_path, {"studies/gone.sp": f"gone\n\n{VALID_LIB}\n.end\n"})
    (checkout / "studies" / "gone.sp").unlink()
    with pytest.raises(KitPathError, match="committed but missing"):
        scan(checkout, "/usr/local/nokit")


def test_garbled_deck_fails(tmp_path):
    print("a committed deck that is not UTF-8 text")
    checkout = checkout_with(tmp_path, {"cells/garbled.spice": b"garbled\n\xff\xfe.lib \x80\n"})
    with pytest.raises(KitPathError, match="not UTF-8"):
        scan(checkout, "/usr/local/nokit")


def test_checkout_without_decks_fails(tmp_path):
    print("a checkout with nothing to scan")
    checkout = checkout_with(tmp_path, {"doc/notes.md": "nothing here\n"})
    with pytest.raises(KitPathError, match="no committed deck or script"):
        scan(checkout, "/usr/local/nokit")


def test_folder_outside_git_fails(tmp_path):
    print("a folder that is not a git checkout")
    with pytest.raises(KitPathError, match="git ls-files failed"):
        scan(tmp_path, "/usr/local/nokit")


def test_unset_pdk_root_fails(monkeypatch):
    print("an unset PDK_ROOT fails with its name")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitPathError, match="PDK_ROOT"):
        kit_root()


@pytest.mark.parametrize("value", [None, ""])
def test_layout_refuses_without_pdk_root(monkeypatch, value):
    print(f"layout kit lookup with PDK_ROOT {value!r}")
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(kit.LayoutError, match="PDK_ROOT is not set"):
        kit.pdk_root()


@pytest.mark.parametrize("script, args", [
    ("studies/clock_phases/run.py", ["inverter"]),
    ("studies/driver_chains/gen.py", ["refused", "tt", "27"]),
])
def test_study_refuses_without_pdk_root(tmp_path, script, args):
    print(f"{script} with PDK_ROOT unset")
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(ROOT / script), *args], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not list(tmp_path.iterdir())
