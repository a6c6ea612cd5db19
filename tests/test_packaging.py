"""The package as a wheel holds every template the code loads, so an installed dunrake renders its
netlists, benches and study decks (not only an editable install in the project's tree)."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "dunrake"


def templates_loaded() -> set[str]:
    """Every template name the code asks Jinja2 for: the literal names, the study decks of each
    scheme, and the templates those import."""
    from dunrake.theory.dcv import SCHEMES
    names = set()
    for source in PACKAGE.rglob("*.py"):
        names |= set(re.findall(r'get_template\("([^"{}]+)"\)', source.read_text()))
    names |= {f"study/dcv_{scheme}.sp.j2" for scheme in SCHEMES}
    for template in PACKAGE.joinpath("templates").rglob("*.j2"):
        names |= set(re.findall(r'{%\s*(?:import|include|extends|from)\s+"([^"]+)"', template.read_text()))
    return names


def build_wheel(tmp_path: Path) -> Path:
    """A wheel built from a copy of the package's sources (setuptools writes its build folders
    beside the sources, and the project's build/ is its own)."""
    source = tmp_path / "source"
    source.mkdir()
    for name in ("pyproject.toml", "README.md"):
        shutil.copy(ROOT / name, source / name)
    shutil.copytree(PACKAGE, source / "dunrake", ignore=shutil.ignore_patterns("__pycache__"))
    built = subprocess.run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation", "-q",
                            "-w", str(tmp_path / "wheel"), str(source)], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    (wheel,) = (tmp_path / "wheel").glob("dunrake-*.whl")
    return wheel


def test_the_wheel_holds_every_template_the_code_loads(tmp_path):
    wanted = templates_loaded()
    assert {"ota.spice.j2", "switch.spice.j2", "study/dcv_common.sp.j2", "study/dcv_osa_cls.sp.j2"} <= wanted
    with zipfile.ZipFile(build_wheel(tmp_path)) as wheel:
        held = {name[len("dunrake/templates/"):] for name in wheel.namelist()
                if name.startswith("dunrake/templates/")}
    assert wanted <= held, f"missing from the wheel: {sorted(wanted - held)}"


def test_an_installed_wheel_renders_a_study_deck(tmp_path):
    """Installed from the wheel into a folder of its own, outside the project, the study renders
    its OSA-CLS deck from the packaged templates."""
    target = tmp_path / "site"
    installed = subprocess.run([sys.executable, "-m", "pip", "install", "--no-deps", "-q", "--target",
                                str(target), str(build_wheel(tmp_path))], capture_output=True, text=True)
    assert installed.returncode == 0, installed.stdout + installed.stderr
    script = ("import dunrake.study.dcv as s, dunrake.config as c; "
              f"chip = c.load_chip({str(ROOT / 'cfg' / 'wrist.toml')!r}); "
              "print(s.__file__); print(s.render_deck('osa_cls', chip, 'test').splitlines()[0])")
    run = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(target),
                              **{k: v for k, v in __import__("os").environ.items() if k == "PDK_ROOT"}})
    assert run.returncode == 0, run.stderr
    where, title = run.stdout.splitlines()
    assert where.startswith(str(target))
    assert title.startswith("* OSA-CLS DCV, behavioural, chip wrist")


def test_the_wheel_holds_every_file_under_templates(tmp_path):
    """Templates named by a variable (the views' Verilog-A models) and plain decks read as files (the
    OTA model's output-range deck) are not found by templates_loaded's search; every file is asked."""
    every = {str(p.relative_to(PACKAGE / "templates")) for p in (PACKAGE / "templates").rglob("*")
             if p.is_file() and "__pycache__" not in p.parts}
    assert {"views/ota.va.j2", "views/pump.va.j2", "views/ota_range.sp"} <= every
    with zipfile.ZipFile(build_wheel(tmp_path)) as wheel:
        held = {name[len("dunrake/templates/"):] for name in wheel.namelist()
                if name.startswith("dunrake/templates/")}
    assert every <= held, f"missing from the wheel: {sorted(every - held)}"


def import_graph() -> dict[str, set[str]]:
    """module -> the package's modules it imports, at the top or inside a function."""
    import ast
    modules = {}
    for path in PACKAGE.rglob("*.py"):
        name = ".".join(path.relative_to(ROOT).with_suffix("").parts).removesuffix(".__init__")
        modules[name] = path
    graph = {name: set() for name in modules}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom):
                base = package.split(".")[: len(package.split(".")) - node.level + 1] if node.level else []
                target = ".".join(base + ([node.module] if node.module else []))
                wanted = [target] + [f"{target}.{alias.name}" for alias in node.names]
            elif isinstance(node, ast.Import):
                wanted = [alias.name for alias in node.names]
            else:
                continue
            graph[name] |= {w for w in wanted if w in modules and w != name}
    return graph


def test_no_module_imports_itself_round_a_cycle():
    """Every import the AST holds, function-level ones too: a block's modules import dunrake.step and
    lower, never the rows (dunrake.blocks) or the command line."""
    graph = import_graph()
    assert {"dunrake.blocks", "dunrake.cli", "dunrake.step"} <= set(graph)
    done, stack, cycles = set(), [], []

    def visit(name):
        stack.append(name)
        for other in sorted(graph[name]):
            if other in stack:
                cycles.append(stack[stack.index(other):] + [other])
            elif other not in done:
                visit(other)
        stack.pop()
        done.add(name)

    for name in sorted(graph):
        if name not in done:
            visit(name)
    assert not cycles, "import cycles: " + "; ".join(" -> ".join(c) for c in cycles)
