# ---------------------------------------------------------------------------
# script_runs.py  shared helpers of the Python script tests
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPTS = os.path.join(ROOT, "scripts")
CASES   = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, SCRIPTS)


class ScriptCase(unittest.TestCase):
    script = None

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.mkdtemp(prefix=f"{cls.__name__.lower()}-")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    @classmethod
    def path(cls, name):
        return os.path.join(cls.work, name)

    @classmethod
    def write_text(cls, name, text):
        with open(cls.path(name), "w", newline="") as channel:
            channel.write(text)
        return cls.path(name)

    @staticmethod
    def read_text(path):
        with open(path, newline="") as channel:
            return channel.read()

    # Status, stdout and stderr of the script run as its callers run it,
    # with SIGNOFF_DIR set to DIRECTORY or unset
    def front_end(self, arguments, directory=""):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if directory:
            environment["SIGNOFF_DIR"] = directory
        done = subprocess.run([sys.executable, os.path.join(SCRIPTS, self.script), *arguments],
                              capture_output=True, text=True, env=environment)
        return done.returncode, done.stdout, done.stderr

    def assertFails(self, arguments, directory, reason):
        status, output, errors = self.front_end(arguments, directory)
        self.assertEqual((status, output), (1, ""), errors)
        self.assertTrue(errors.startswith(f"{self.script}: "), errors)
        self.assertIn(reason, errors)

    def assertNear(self, value, expected, tolerance):
        self.assertLessEqual(abs(float(value) - expected), tolerance,
                             f"got {value}, expected {expected} +- {tolerance}")


# "name = value" lines in their order
def figures(text):
    result = {}
    for line in text.rstrip("\n").split("\n"):
        found = re.fullmatch(r"([a-z_]+) = (\S+)", line)
        if not found:
            raise AssertionError(f'unexpected line "{line}"')
        result[found.group(1)] = found.group(2)
    return result


# Runs the module's tests and closes on a count. An expected miss is listed
# and does not fail the run, while one that passes again does.
def main(module):
    suite = unittest.defaultTestLoader.loadTestsFromModule(module)
    result = unittest.TextTestRunner(verbosity=1, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    passed = result.testsRun - failed - len(result.skipped) - len(result.expectedFailures)
    if result.expectedFailures:
        print("expected misses, not failures:")
        for case, _ in result.expectedFailures:
            print(f"  {case.id()}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed or result.skipped else 0)
