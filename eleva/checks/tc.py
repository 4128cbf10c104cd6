import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CORNERS = ("ss_cold", "ff_hot")
KIT_RESISTOR = re.compile(r"\b(sky130_fd_pr__res_xhigh_po_\w+?)\b")
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$")


class CheckError(Exception):
    pass


# CONFIGURATION

def rows(config):
    """Binding rows of a configuration and the files it includes, as {name: bench}."""
    found, queue, seen = {}, [Path(config)], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CheckError(f"cannot read {path}: {error}")
        include = data.get("include", [])
        queue += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            if spec.get("stretch"):
                continue
            if "at" in spec and "vdd" in spec["at"]:
                continue
            figure = spec.get("figure", "")
            if "." not in figure:
                raise CheckError(f"row {spec.get('name')} in {path} has no BENCH.NAME figure")
            found[spec["name"]] = figure.split(".")[0]
    return found


# VERDICTS

def verdicts(output):
    """Row verdicts that signoff sim printed, {name: (state, rest)}; a row seen twice keeps the worse."""
    seen = {}
    for line in output.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise CheckError(f"unread row line: {line}")
        name, state, rest = match.groups()
        if seen.get(name, ("met",))[0] == "met":
            seen[name] = (state, rest.strip(" :"))
    return seen


def judge(binding, seen, benches):
    """Lines for the report and whether every binding row of the benches run was met."""
    lines, passed = [], True
    for name, bench in sorted(binding.items()):
        if bench not in benches:
            continue
        state, rest = seen.get(name, ("absent", "signoff printed no verdict"))
        passed &= state == "met"
        lines.append(f"{name:22} {state:13} {rest}")
    if not lines:
        raise CheckError("no binding row reads the benches run")
    return lines, passed


# RESTORED MODEL

def prepare(build, stage_dir, python):
    """The stage's views with res_xhigh_po renamed to its restored model, and the model itself."""
    build.mkdir(parents=True, exist_ok=True)
    model = build / "res_xhigh_po_tc.spice"
    done = subprocess.run([python, "tools/restore_tc.py", "-o", str(model)], capture_output=True, text=True)
    if done.returncode:
        raise CheckError(f"tools/restore_tc.py failed: {done.stderr.strip()}")
    for name in ("ifamp_stage.spice", "ifamp_stage_bench.spice"):
        source = stage_dir / name
        if not source.is_file():
            raise CheckError(f"{source} is missing; run make views")
        text = source.read_text()
        if name == "ifamp_stage.spice":
            text, count = KIT_RESISTOR.subn(r"\1_tc", text)
            if not count:
                raise CheckError(f"{source} holds no res_xhigh_po")
        (build / name).write_text(text)
    (build / "tc_restored.spice").write_text(
        "* res_xhigh_po with the kit's coefficient restored, for make check-tc\n"
        ".param tc_restored = 1\n" + model.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the stage's binding rows at ss_cold and ff_hot with res_xhigh_po's coefficient restored.")
    parser.add_argument("--config", default="signoff/ifamp.toml")
    parser.add_argument("--benches", default="ac,supply,offset")
    parser.add_argument("--stage-dir", default="build")
    parser.add_argument("--build", default="build/tc")
    args = parser.parse_args(argv)
    build, benches = Path(args.build), args.benches.split(",")
    try:
        binding = rows(args.config)
        prepare(build, Path(args.stage_dir), sys.executable)
        command = ["signoff", "sim", args.config, *benches, "--corner", ",".join(CORNERS), "--schematic",
                   "-D", f"stage_dir={build}", "-D", f"tc_model={build / 'tc_restored.spice'}",
                   "--out", str(build / "signoff")]
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise CheckError(f"cannot run signoff: {error}")
        print(done.stdout, end="")
        # signoff sim exits 1 when a row is missed, which the verdicts below report
        if done.returncode not in (0, 1):
            raise CheckError(f"signoff sim exited {done.returncode}: {done.stderr.strip()[-400:]}")
        lines, passed = judge(binding, verdicts(done.stdout), benches)
    except CheckError as error:
        print(f"check-tc: FAIL: {error}")
        return 1
    print("check-tc: rows at ss_cold and ff_hot, res_xhigh_po with the kit's coefficient")
    print("\n".join(lines))
    print(f"check-tc: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
