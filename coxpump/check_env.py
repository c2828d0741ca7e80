"""`make check-env`: the kit and the tools the flow needs, each miss in one line.

`python -m coxpump.check_env --versions` also prints the version of each (CI prints it).
"""
import platform
import subprocess
import sys

from coxpump import env

TOOLS = ("ngspice", "xschem", "klayout", "yosys", "iverilog", "vvp", "openvaf")
# the command that makes each tool say its version, and how to find the line that says it
VERSION = {
    "ngspice": (["-v"], "ngspice-"),
    "xschem": (["-v"], "XSCHEM"),
    "klayout": (["-v"], "KLayout"),
    "yosys": (["-V"], "Yosys"),
    "iverilog": (["-V"], "Icarus"),
    "vvp": (["-V"], "Icarus"),
    "openvaf": (["--version"], "OpenVAF"),
}


def version(tool: str) -> str:
    """One line: the tool's own version text, or 'not found'."""
    args, marker = VERSION[tool]
    try:
        p = subprocess.run([env.tool(tool), *args], capture_output=True, text=True, env=env.tool_env())
    except env.SetupError:
        return "not found"
    text = p.stdout + p.stderr
    line = next((ln for ln in text.splitlines() if marker.lower() in ln.lower()), "")
    return " ".join(line.replace("*", " ").split()) or "unknown"


def versions() -> dict:
    out = {"python": platform.python_version()}
    for t in TOOLS:
        out[t] = version(t)
    try:
        import klayout
        out["klayout (PyPI, in .venv)"] = getattr(klayout, "__version__", "installed")
    except ImportError:
        out["klayout (PyPI, in .venv)"] = "not installed"
    try:
        kit = env.pdk_root()
        out["PDK"] = f"{env.PDK_NAME} at $PDK_ROOT"
        tools = kit / "versions.txt"
        if tools.exists():   # the kit's own list of the tool versions it was released with
            out["PDK built for"] = ", ".join(ln.strip() for ln in tools.read_text().splitlines() if ln.strip())
    except env.SetupError:
        out["PDK"] = "not found"
    out["cores this process may use"] = str(env.cores())
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        env.pdk_root()
        env.kit_file("libs.tech/ngspice/.spiceinit")
        env.kit_file("libs.tech/klayout/tech/drc/run_drc.py")
        env.kit_file("libs.tech/klayout/tech/lvs/run_lvs.py")
        for t in TOOLS:
            env.tool(t)
    except env.SetupError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if "--versions" in argv:
        for k, v in versions().items():
            print(f"  {k}: {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
