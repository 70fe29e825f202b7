import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cputime  # noqa: E402

SCRIPT = ROOT / "scripts" / "cputime.py"
TOLERANCE = 0.12                  # seconds; the last poll of a process misses up to one interval

# The sum keeps the loop in user time: process_time alone is a system call.
BURN = """import sys, time
end = time.process_time() + float(sys.argv[1])
while time.process_time() < end:
    sum(range(10000))
"""
PARENT = """import subprocess, sys
burn, first, second = sys.argv[1:]
subprocess.run([sys.executable, burn, "0.6"], cwd=first, check=True)
subprocess.run([sys.executable, burn, "0.3"], cwd=second, check=True)
"""
HEAD = "# command: x\n# wall_s: 2.0\n# user_s: 1.5\n# sys_s: 0.1\n# interval_s: 0.05\n"
HEADER = "pid,ppid,comm,user_s,sys_s,first_s,last_s,cwd,args\n"
SPEC = "/x/build/signoff/lavra/spec"


def process(cwd, user, comm="ngspice", args=""):
    return cputime.Process(1, 0, comm, user, 0.0, 0.0, 1.0, cwd, args)


def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True)


class Record(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder).resolve()
            first = root / "build/signoff/lavra/spec/slow/tt"
            second = root / "build/signoff/lavra/spec/fast/fast_hot"
            for place in (first, second):
                place.mkdir(parents=True)
            (root / "burn.py").write_text(BURN)
            (root / "parent.py").write_text(PARENT)
            out = root / "out.csv"

            done = subprocess.run([sys.executable, str(SCRIPT), "record", str(out), "--", sys.executable,
                                   str(root / "parent.py"), str(root / "burn.py"), str(first), str(second)],
                                  cwd=root, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            totals, rows = cputime.read_csv(out)
            groups = {group.label: group for group in cputime.summarise(rows, root)}

            self.assertAlmostEqual(groups["lavra/slow/tt"].user, 0.6, delta=TOLERANCE)
            self.assertAlmostEqual(groups["lavra/fast/fast_hot"].user, 0.3, delta=TOLERANCE)
            self.assertEqual(groups["lavra/slow/tt"].runs, 1)
            self.assertGreaterEqual(totals["user_s"], groups["lavra/slow/tt"].user + groups["lavra/fast/fast_hot"].user)
            self.assertEqual(totals["interval_s"], cputime.INTERVAL)

    def test_exit_status_is_the_childs(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out.csv"
            self.assertEqual(run("record", out, "--", sys.executable, "-c", "raise SystemExit(3)").returncode, 3)
            self.assertTrue(out.is_file())
            killed = run("record", out, "--", sys.executable, "-c", "import os; os.kill(os.getpid(), 9)")
            self.assertEqual(killed.returncode, 128 + 9)

    def test_command_that_cannot_start_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out.csv"
            for command in (["--", Path(folder) / "no-such-command"], ["--"], []):
                done = run("record", out, *command)
                self.assertNotEqual(done.returncode, 0, command)
                self.assertTrue(done.stderr, command)
                self.assertFalse(out.exists(), command)
            with self.assertRaises(cputime.CputimeError):
                cputime.record(out, [str(Path(folder) / "no-such-command")])


class Stat(unittest.TestCase):
    def test_comm_with_spaces_and_parenthesis(self):
        fields = ["S", "17"] + ["0"] * 9 + ["250", "30"] + ["0"] * 6 + ["987654"] + ["0"] * 30
        stat = cputime.parse_stat("4321 (my (odd)) name) " + " ".join(fields) + "\n")
        self.assertEqual(stat, cputime.Stat(4321, "my (odd)) name", 17, 250, 30, 987654))

    def test_own_process(self):
        stat = cputime.parse_stat(Path("/proc/self/stat").read_text())
        self.assertEqual(stat.pid, os.getpid())

    def test_descendants_follow_the_ppid_chain(self):
        stats = {pid: cputime.Stat(pid, "x", ppid, 0, 0, 0) for pid, ppid in
                 ((1, 0), (10, 1), (11, 10), (12, 11), (20, 1), (30, 31), (31, 30))}
        self.assertEqual(cputime.descendants(stats, 10), {10, 11, 12})
        self.assertEqual(cputime.descendants(stats, 99), set())


class Groups(unittest.TestCase):
    def test_sample_is_counted_apart(self):
        found = cputime.run_key(f"{SPEC}/model/tt_sample_3", "/x")
        self.assertEqual((found.copy, found.config, found.bench, found.corner, found.sample),
                         ("", "lavra", "model", "tt", 3))
        rows = [process(f"{SPEC}/model/tt_sample_3", 1.0), process(f"{SPEC}/model/tt_sample_4", 1.0),
                process(f"{SPEC}/model/tt", 1.0)]
        groups = cputime.summarise(rows, "/x")
        self.assertEqual([(group.label, group.runs, group.samples) for group in groups], [("lavra/model/tt", 3, 2)])

    def test_row_parameters_keep_their_own_key(self):
        changed = cputime.run_key(f"{SPEC}/fast/tt_fclk_250000000.0", "/x")
        plain = cputime.run_key(f"{SPEC}/fast/tt", "/x")
        self.assertEqual(changed.corner, "tt_fclk_250000000.0")
        self.assertNotEqual(cputime.group_of(process(changed.folder, 1), "/x")[0],
                            cputime.group_of(process(plain.folder, 1), "/x")[0])
        self.assertEqual(cputime.run_key(f"{SPEC}/fast/tt_first_0.666_precise_0_sample_2", "/x").corner,
                         "tt_first_0.666_precise_0")

    def test_post_script_folder_is_its_run(self):
        found = cputime.run_key(f"{SPEC}/fast/slow_cold/model", "/x")
        self.assertEqual((found.bench, found.corner, found.folder), ("fast", "slow_cold", f"{SPEC}/fast/slow_cold"))

    def test_fault_copy(self):
        cwd = "/var/tmp/signoff-k2j4/main/build/signoff/lavra/spec/fast/tt"
        self.assertEqual(cputime.run_key(cwd, "/x").copy, "main")
        self.assertEqual(cputime.group_of(process(cwd, 1.0), "/x")[0], "fault main: lavra/fast/tt")

    def test_other_processes_by_comm(self):
        self.assertIsNone(cputime.run_key("/x/build/layout", "/x"))

    def test_fault_run_inside_the_project(self):
        cwd = "/x/build/signoff/lavra/faults/msb_unit_misplaced/run/spec/model/tt_sample_7"
        found = cputime.run_key(cwd, "/x")
        self.assertEqual((found.copy, found.bench, found.corner, found.sample), ("msb_unit_misplaced", "model", "tt", 7))
        self.assertEqual(cputime.group_of(process(cwd, 1.0), "/x")[0], "fault msb_unit_misplaced: lavra/model/tt")
        self.assertEqual(cputime.group_of(process("/x/build/layout", 1.0, "klayout"), "/x"),
                         ("klayout in build/layout", None))
        self.assertEqual(cputime.group_of(process("/tmp/y", 1.0, "vvp"), "/x")[0], "vvp in /tmp/y")

    def test_group_by_bench_sums_corners(self):
        rows = [process(f"{SPEC}/fast/tt", 1.0), process(f"{SPEC}/fast/slow_cold", 2.0),
                process(f"{SPEC}/gate/tt", 0.5)]
        groups = cputime.summarise(rows, "/x", by="bench")
        self.assertEqual([(group.label, group.runs, group.user) for group in groups],
                         [("lavra/fast", 2, 3.0), ("lavra/gate", 1, 0.5)])

    def test_largest_first_either_way(self):
        for tt, slow in ((2.0, 1.0), (1.0, 2.0)):
            rows = [process(f"{SPEC}/fast/tt", tt), process(f"{SPEC}/fast/slow_cold", slow)]
            labels = [group.label for group in cputime.summarise(rows, "/x")]
            expected = ["lavra/fast/tt", "lavra/fast/slow_cold"]
            if slow > tt:
                expected.reverse()
            self.assertEqual(labels, expected)
            text = cputime.table({"wall_s": 1, "user_s": 3.5, "sys_s": 0, "interval_s": 0.05}, rows, "/x")
            self.assertLess(text.index(expected[0]), text.index(expected[1]))
            self.assertRegex(text, r"not attributed +0\.50 s \(14\.3 %\)")

    def test_decks(self):
        rows = [process(f"{SPEC}/model/tt/model", 3.0, args="ngspice -b core_low.sp"),
                process(f"{SPEC}/model/tt", 1.0, args="ngspice -b run.sp"),
                process(f"{SPEC}/model/tt/model", 0.5, comm="python3", args="python3 post.py core_low.sp")]
        self.assertEqual(cputime.deck_times(rows, "/x"), [("lavra/model/tt", "core_low.sp", 3.0),
                                                          ("lavra/model/tt", "run.sp", 1.0),
                                                          ("lavra/model/tt", "other", 0.5)])


class ReadCsv(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "out.csv"
            path.write_text(text)
            return cputime.read_csv(path)

    def test_reads_rows(self):
        row = '7,1,ngspice,1.25,0.5,0.1,2.0,/x,"ngspice -b a,b.sp"\n'
        totals, rows = self.read(HEAD + "# processes: 1\n" + HEADER + row)
        self.assertEqual(totals["user_s"], 1.5)
        self.assertEqual(rows, [cputime.Process(7, 1, "ngspice", 1.25, 0.5, 0.1, 2.0, "/x", "ngspice -b a,b.sp")])

    def test_missing_or_garbled_fails(self):
        row = "7,1,ngspice,1.25,0.5,0.1,2.0,/x,ngspice\n"
        for text in (HEAD.replace("# user_s: 1.5\n", "") + "# processes: 1\n" + HEADER + row,
                     HEAD + "# processes: 1\n" + row,
                     HEAD + "# processes: 1\n" + HEADER + row.replace("1.25", "one"),
                     HEAD + "# processes: 1\n" + HEADER + row.replace(",/x", ""),
                     HEAD + "# processes: 1\n" + HEADER + row.replace("0.5", "-0.5"),
                     HEAD + "# processes: 2\n" + HEADER + row,
                     ""):
            with self.assertRaises(cputime.CputimeError, msg=text):
                self.read(text)

    def test_missing_record_fails(self):
        with self.assertRaises(cputime.CputimeError):
            cputime.read_csv("/nonexistent/out.csv")
        done = run("table", "/nonexistent/out.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no such record", done.stderr)
