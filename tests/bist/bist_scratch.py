import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")


class Scratch:
    """A copy of the sequencer, its benches and the model stand-in, laid out as in the project."""

    def __init__(self, root):
        self.root = root
        self.folder = os.path.join(root, "run")
        shutil.copytree(os.path.join(ROOT, "benches", "bist"), os.path.join(root, "benches", "bist"))
        os.makedirs(os.path.join(root, "rtl"))
        shutil.copy(os.path.join(ROOT, "rtl", "weyline_bist.sv"), os.path.join(root, "rtl"))
        os.makedirs(os.path.join(root, "model"))
        shutil.copy(os.path.join(CASES, "weyline_standin.sv"), os.path.join(root, "model", "weyline.sv"))
        self.characterise("bist_characterise_stub.py")

    def path(self, *parts):
        return os.path.join(self.root, *parts)

    def characterise(self, case):
        package = self.path("weyline_model")
        os.makedirs(package, exist_ok=True)
        open(os.path.join(package, "__init__.py"), "w").close()
        shutil.copy(os.path.join(CASES, case), os.path.join(package, "__main__.py"))

    def apply(self, patch):
        """Apply a patch from the project, given from its root, to the copy."""
        with open(os.path.join(ROOT, patch)) as handle:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=self.root, stdin=handle, check=True)

    def echo(self, bench, lines):
        """Replace a testbench by one that prints the given lines."""
        shutil.copy(os.path.join(CASES, "bist_echo_tb.sv"), self.path("benches", "bist", bench))
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, "printed.txt"), "w") as handle:
            handle.write("".join(line + "\n" for line in lines))

    def run(self, runner, environment=None):
        env = dict(os.environ, SIGNOFF_DIR=self.folder, SIGNOFF_VDD="1.8")
        env.update(environment or {})
        env = {name: value for name, value in env.items() if value is not None}
        return subprocess.run(["tclsh", f"benches/bist/{runner}"], cwd=self.root, env=env,
                              capture_output=True, text=True, timeout=120)


def figures(output):
    return [line for line in output.splitlines() if " = " in line]
