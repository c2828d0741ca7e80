"""`make check-env`: the kit and the tools the flow needs, each miss in one line."""
import sys

from coxpump import env

TOOLS = ("ngspice", "xschem", "klayout")


def main() -> int:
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
