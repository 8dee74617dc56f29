import json
import os
import re
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC_TESTS = ROOT / "tests" / "logic"
PARAMS_TT = ROOT / "model" / "params_tt.toml"
PARAMS_SS = ROOT / "model" / "params_ss.toml"
PLANTS = {"tt": PARAMS_TT, "ss": PARAMS_SS}
SUITES = (("cases", "tt"), ("research", "tt"), ("research", "ss"))     # cocotb module and plant
MISSES = LOGIC_TESTS / "misses.toml"
SEED = 1
TOPLEVEL = "logic_harness"


class BenchError(RuntimeError):
    pass


# PARSING
def parse_figure(text, name):
    """The integer printed as `name = N`, exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} lines in the output")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name}: unparsed value {found[0]!r}")
    return int(found[0])


def parse_results(path):
    """Cases and failing cases from a cocotb results file; a case that errored or was skipped fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError(f"{path}: no cases")
    failures = sum(1 for case in cases if case.find("failure") is not None or case.find("error") is not None
                   or case.find("skipped") is not None)
    return len(cases), failures


def slowest(figures, names):
    """Largest of the named figures; every one must be there and finite."""
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{name}: no figure ({value!r})")
        values.append(value)
    if not values:
        raise BenchError("no figures")
    return max(values)


def failed_cases(path):
    """Names of the cases that failed, errored or were skipped in a cocotb results file."""
    root = ElementTree.parse(path).getroot()
    return {case.get("name") for case in root.findall(".//testcase")
            if any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))}


def reported_cases(path):
    return {case.get("name") for case in ElementTree.parse(path).getroot().findall(".//testcase")}


def listed_misses(path, defined):
    """Cases that fail and stay in the bench, with their reasons, keyed by (module, plant, case). Each table is
    named module.plant.case, and defined maps every (module, plant) that the bench runs to its case names."""
    try:
        listed = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from error
    modules = {module for module, _ in defined}
    misses = {}
    for module, plants in listed.items():
        if module not in modules or not isinstance(plants, dict):
            raise BenchError(f"{path}: {module} is not a module of the bench")
        for plant, entries in plants.items():
            if (module, plant) not in defined or not isinstance(entries, dict):
                raise BenchError(f"{path}: the bench does not run {module} on {plant}")
            for name, entry in entries.items():
                if name not in defined[module, plant]:
                    raise BenchError(f"{path}: {name} is not a case of {module}")
                if not isinstance(entry, dict) or not str(entry.get("reason", "")).strip():
                    raise BenchError(f"{path}: {module}.{plant}.{name} has no reason")
                misses[module, plant, name] = entry["reason"].strip()
    return misses


def case_names(path):
    return set(re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)", Path(path).read_text(), re.MULTILINE))


def defined_cases(path):
    """Cases in a cocotb module; one that never reported counts as failed."""
    count = len(re.findall(r"^@cocotb\.test\(\)", Path(path).read_text(), re.MULTILINE))
    if not count:
        raise BenchError(f"no cases in {path}")
    return count


def judge(results, written, listed):
    """Cases run and failures of one module on one plant, less its listed misses, and the listed misses that
    passed. results is None when the plant's parameters are missing, and every case then fails. A listed miss
    that passed counts as a failure, because its listing no longer holds."""
    if results is None:
        return 0, written, []
    cases, failures = parse_results(results)
    if cases > written:
        raise BenchError(f"{results}: {cases} results for {written} cases")
    failed, reported = failed_cases(results), reported_cases(results)
    if len(set(listed) - reported) > written - cases:
        raise BenchError(f"{results}: listed misses {', '.join(sorted(set(listed) - reported))} are not among "
                         f"its results")
    passing = sorted(set(listed) & reported - failed)
    return cases, failures + written - cases - len(set(listed) & failed) + len(passing), passing


# BUILD AND RUN
def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no RTL in rtl/")
    return files


def run_reset_test(workdir):
    build = Path(workdir) / "reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                    *map(str, sources()), str(LOGIC_TESTS / "reset_test.sv")], check=True, cwd=build)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build, timeout=120)
    (build / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"reset test exited with {result.returncode}")
    if parse_figure(result.stdout, "reset_samples") < 100:
        raise BenchError("reset test sampled too few cycles")
    return parse_figure(result.stdout, "unknown_outputs")


def run_cocotb(workdir, test_module, params_path, extra_env=None, timeout=None):
    """Builds the harness in workdir and runs one cocotb module; the results file's path."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    for path in (str(LOGIC_TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    build = workdir / f"build_{test_module}"
    runner.build(sources=[*sources(), LOGIC_TESTS / "harness.sv"], hdl_toplevel=TOPLEVEL, build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=workdir / f"{test_module}_build.log")
    results = workdir / f"{test_module}.xml"
    if results.exists():
        results.unlink()
    env = {"LOGIC_PARAMS": str(Path(params_path).resolve()), "PYTHONHASHSEED": "0"}
    env.update(extra_env or {})
    runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=workdir,
                results_xml=str(results), seed=SEED, extra_env=env, log_file=workdir / f"{test_module}.log")
    return results


# MODEL ROWS
COLD = ("cold_start_n16_us", "cold_start_n31_us")
RELOCK = ("relock_n16_low_us", "relock_n16_high_us", "relock_n31_low_us", "relock_n31_high_us")
RAMPS = ("ramp_n16_cold_losses", "ramp_n16_hot_losses", "ramp_n31_cold_losses", "ramp_n31_hot_losses")


def model_rows(params_path, workdir):
    """Cold start, relock from standby and lock losses on temperature ramps, with the RTL around one corner's plant."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    figures_path = workdir / "model_rows.json"
    if figures_path.exists():
        figures_path.unlink()
    results = run_cocotb(workdir, "rows", params_path, {"LOGIC_ROWS": str(figures_path.resolve())})
    cases, failures = parse_results(results)
    if failures:
        raise BenchError(f"{failures} of {cases} model-row cases failed, see {workdir / 'rows.log'}")
    if not figures_path.is_file():
        raise BenchError(f"no figures in {figures_path}")
    figures = json.loads(figures_path.read_text())
    rows = {
        "cold_start_us": slowest(figures, COLD),
        "relock_us": slowest(figures, RELOCK),
        "ramp_lock_losses": sum(int(slowest(figures, (name,))) for name in RAMPS),
    }
    rows.update({name: figures[name] for name in (*COLD, *RELOCK, *RAMPS)})
    return rows


# COMMAND BENCH
def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        sys.exit("SIGNOFF_DIR is not set; the logic bench runs in a run folder of its own")
    workdir = Path(workdir).resolve()
    if workdir == ROOT or ROOT in workdir.parents and "build" not in workdir.relative_to(ROOT).parts:
        sys.exit(f"{workdir} is in the source tree")
    workdir.mkdir(parents=True, exist_ok=True)
    suites, missing = {}, []
    try:
        defined = {(module, plant): case_names(LOGIC_TESTS / f"{module}.py") for module, plant in SUITES}
        misses = listed_misses(MISSES, defined)
        unknown = run_reset_test(workdir)
        for module, plant in SUITES:
            folder = workdir / plant
            folder.mkdir(exist_ok=True)
            written = defined_cases(LOGIC_TESTS / f"{module}.py")
            listed = {key[2] for key in misses if key[:2] == (module, plant)}

            # a plant not yet generated fails its cases, and old results are removed so that none is read for it
            if PLANTS[plant].is_file():
                results = run_cocotb(folder, module, PLANTS[plant])
            else:
                (folder / f"{module}.xml").unlink(missing_ok=True)
                results = None
                missing.append(f"no parameter set {PLANTS[plant].relative_to(ROOT)}, so the {written} {module} "
                               f"cases on {plant} did not run and count as failures")
            suites[module, plant] = judge(results, written, listed)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        sys.exit(f"logic bench: {error}")

    for (module, plant, name), reason in sorted(misses.items()):
        print(f"listed miss {module}.{name} on {plant}: {reason}")
    for (module, plant), (_, _, passing) in suites.items():
        for name in passing:
            print(f"listed miss {module}.{name} on {plant} passed and counts as a failure; take it off {MISSES.name}")
    for (module, plant), (_, failures, _) in suites.items():
        print(f"{module}_{plant}_failures = {failures}")
    print(f"failures = {sum(failures for _, failures, _ in suites.values())}")
    print(f"listed_misses = {len(misses)}")
    print(f"cases = {sum(cases for cases, _, _ in suites.values())}")
    print(f"unknown_outputs = {unknown}")
    if missing:
        sys.exit("logic bench: " + "; ".join(missing))


if __name__ == "__main__":
    main()
