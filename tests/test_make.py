"""Build files of the documented make targets"""

import importlib.util
import os
import re
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DOCUMENTS = ("README.md", "doc/datasheet.md", "doc/benches.md")
# A make command in backquotes or alone on a line of a code block
MAKE_COMMAND = re.compile(r"`make(?: ([\w-]+))?`|^make(?: ([\w-]+))?$", re.MULTILINE)
SHELL_WORDS = {";", "&&", "||", "|", "&", "(", ")"}


def documented_targets():
    found = []
    for document in DOCUMENTS:
        found += ["".join(match) for match in MAKE_COMMAND.findall((ROOT / document).read_text())]
    return list(dict.fromkeys(found))


def logic_images():
    # Read the image paths from the whole-IP module
    spec = importlib.util.spec_from_file_location("wholeip_images", ROOT / "benches" / "wholeip.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    images = set()
    for value in vars(module).values():
        if isinstance(value, Path) and value.suffix == ".vvp":
            images.add(value)
        elif isinstance(value, str) and value.endswith(".vvp"):
            images.add(module.LOGIC / value)
    return sorted(image.relative_to(module.ROOT).as_posix() for image in images)


def read_config(tree, name):
    # Add the included files' cells and benches
    config = tomllib.loads((tree / name).read_text())
    cells, benches = list(config.get("cell", [])), list(config.get("bench", []))
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more_cells, more_benches = read_config(tree, other)
        cells += more_cells
        benches += more_benches
    return cells, benches


def bench_sources(tree, bench):
    # Collect the command's scripts and their bench modules
    sources = [tree / word for word in shlex.split(bench.get("command", "")) if word.endswith(".py")]
    for source in list(sources):
        for module in re.findall(r"(?m)^\s*(?:from|import)\s+(\w+)", source.read_text()):
            if (source.parent / f"{module}.py").is_file():
                sources.append(source.parent / f"{module}.py")
    return sources


def read_by_run(tree, config, names, schematic, images, scripted):
    cells, benches = read_config(tree, config)
    needed = set()
    if not schematic:
        needed |= {cell[key] for cell in cells for key in ("layout", "extracted")
                   if cell.get(key, "").startswith("build/")}
    for bench in benches:
        if names is not None and bench["name"] not in names:
            continue
        if bench.get("deck") in scripted:
            needed.add(bench["deck"])

        # Count every image as read by a bench that imports the whole-IP module
        if any(re.search(r"(?m)^\s*(from|import)\s+wholeip\b", source.read_text())
               for source in bench_sources(tree, bench)):
            needed |= set(images)
    return needed


def commands(text):
    # Join continued lines, drop make's messages
    lines = text.replace("\\\n", " ").splitlines()
    return [line for line in lines if line.strip() and not re.match(r"make(\[\d+\])?: ", line)]


def words(line):
    lexer = shlex.shlex(line, posix=True, punctuation_chars=True)
    lexer.whitespace_split = True
    return list(lexer)


def signoff_runs(line, tree):
    # Find each signoff sim or run
    tokens = words(line)
    runs = []
    for at, token in enumerate(tokens[:-2]):
        if Path(token).name != "signoff" or tokens[at + 1] not in ("sim", "run"):
            continue
        rest = []
        for token in tokens[at + 2:]:
            if token in SHELL_WORDS:
                break
            rest.append(token)
        config, arguments = rest[0], rest[1:]

        # Read a loop variable as every configuration the line names
        if config.startswith("$"):
            configs = [token for token in tokens if token.endswith(".toml") and (tree / token).is_file()]
        else:
            configs = [config]
        names = None
        if tokens[at + 1] == "sim":
            positional = []
            for word in arguments:
                if word.startswith("-"):
                    break
                positional.append(word)
            if not any(word.startswith("$") for word in positional):
                names = set(positional)
        runs += [(config, names, "--schematic" in arguments) for config in configs]
    return runs


def made_before(path, lines):
    # Find the first command naming the file, other than rm
    pattern = re.compile(rf"(?<![\w./-]){re.escape(path)}(?![\w./-])")
    return next((number for number, line in enumerate(lines)
                 if pattern.search(line) and words(line)[:1] != ["rm"]), None)


def dry_run(tree, target):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "SIGNOFF")}
    result = subprocess.run(["make", "--dry-run", "--always-make", *([target] if target else [])], cwd=tree,
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=60)
    assert result.returncode == 0, f"make -n {target} failed:\n{result.stdout}"
    return commands(result.stdout)


def missing_files(tree, target, images):
    """Files that a signoff run of the target reads and that no command before it builds"""
    name = f"make {target}".strip()
    scripted = {word for line in dry_run(tree, "decks") for word in words(line) if word.endswith(".sp")}
    lines = dry_run(tree, target)
    missing = []
    runs = 0
    for number, line in enumerate(lines):
        for config, names, schematic in signoff_runs(line, tree):
            runs += 1
            needed = sorted(read_by_run(tree, config, names, schematic, images, scripted))
            print(f"{name}: line {number + 1} runs {config}"
                  f" {'every bench' if names is None else ' '.join(sorted(names))}, reads {len(needed)} build files")
            for path in needed:
                made = made_before(path, lines[:number])
                print(f"    {path}: " + (f"built at line {made + 1}" if made is not None else "NOT BUILT"))
                if made is None:
                    missing.append(path)
    if not runs:
        print(f"{name}: runs no signoff sim or run")
    return sorted(set(missing))


@pytest.fixture(scope="module")
def tools():
    for tool in ("make", "git"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the make targets can't be checked")


@pytest.fixture(scope="module")
def clean_tree(tools, tmp_path_factory):
    # Copy tracked and new files, without build/
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            stdout=subprocess.PIPE, check=True).stdout.decode().split("\0")
    tree = tmp_path_factory.mktemp("clean")
    copied = 0
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
            copied += 1
    print(f"copied {copied} files into {tree}")
    assert not (tree / "build").exists()
    return tree


@pytest.fixture(scope="module")
def images():
    found = logic_images()
    print(f"logic images of the whole-IP benches: {', '.join(found)}")
    assert found, "benches/wholeip.py names no logic image"
    return found


def test_configurations_name_build_files(clean_tree):
    print("signoff configurations: the core's layout and extracted netlist lie under build/")
    paths = {cell[key] for config in ("signoff/vco.toml", "signoff/vco_core.toml")
             for cell in read_config(clean_tree, config)[0] for key in ("layout", "extracted") if key in cell}
    print(f"    {', '.join(sorted(paths))}")
    assert paths and all(path.startswith("build/") for path in paths)


@pytest.mark.parametrize("target", documented_targets(), ids=lambda target: f"make {target}".strip())
def test_documented_target_builds_what_it_reads(clean_tree, images, target):
    missing = missing_files(clean_tree, target, images)
    assert not missing, f"{f'make {target}'.strip()} runs signoff before it builds {', '.join(missing)}"


def test_calibrate_without_extraction_is_caught(clean_tree, images, tmp_path):
    print("make: calibrate with its extracted prerequisite removed")
    tree = tmp_path / "fault"
    shutil.copytree(clean_tree, tree)
    makefile = tree / "Makefile"
    text, count = re.subn(r"(?m)^(calibrate:.*?) extracted\b", r"\1", makefile.read_text())
    assert count == 1, "the calibrate rule has no extracted prerequisite to remove"
    makefile.write_text(text)
    missing = missing_files(tree, "", images)
    assert "build/extracted/vco_core.merged.spice" in missing
