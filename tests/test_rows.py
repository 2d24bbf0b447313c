import unittest

from benches import rows, spicerun


def levels(words, supply=1.2):
    """The q levels that body measures, for the words read from rows 0 to 15."""
    return {f"r{row}b{bit}": supply if value >> bit & 1 else 0.0
            for row, value in enumerate(words) for bit in range(16)}


class Words(unittest.TestCase):
    def test_known_words(self):
        self.assertEqual(rows.word(0), 0xF0F0)
        self.assertEqual(rows.word(5), 0xA5A5)
        self.assertEqual(rows.word(15), 0x0F0F)

    def test_any_two_rows_differ_in_four_bits(self):
        for first in range(16):
            for second in range(first + 1, 16):
                self.assertGreaterEqual(bin(rows.word(first) ^ rows.word(second)).count("1"), 4)

    def test_schedule_writes_then_reads_every_row(self):
        cycles = rows.schedule()
        self.assertEqual([(we, address) for we, address, _ in cycles],
                         [(1, row) for row in range(16)] + [(0, row) for row in range(16)])
        self.assertEqual([row for row, _ in rows.read_moments()], list(range(16)))
        self.assertEqual(rows.read_moments()[0][1], rows.first_rise_ns(16) + 9)


class Stimulus(unittest.TestCase):
    def test_changes_at_falling_edges_only(self):
        self.assertEqual(rows.pwl([0, 1, 1, 0]), "pwl(0 0 425n 0 425.1n {vdd} 445n {vdd} 445.1n 0)")
        self.assertEqual(rows.pwl([1, 1]), "pwl(0 {vdd})")


class Score(unittest.TestCase):
    def test_all_rows_right(self):
        self.assertEqual(rows.score(levels([rows.word(row) for row in range(16)]), 1.2), (256, 16))

    def test_aliased_rows(self):
        # a1 taken from a0: addresses 0 and 1 of every four read the words of 2 and 3
        words = [rows.word(row ^ 2 if row & 3 < 2 else row) for row in range(16)]
        self.assertEqual(rows.score(levels(words), 1.2), (224, 8))

    def test_one_bit_wrong(self):
        found = levels([rows.word(row) for row in range(16)])
        found["r7b3"] = 0.62
        self.assertEqual(rows.score(found, 1.2), (255, 15))

    def test_missing_level_raises(self):
        found = levels([rows.word(row) for row in range(16)])
        del found["r15b0"]
        with self.assertRaises(spicerun.SpiceError):
            rows.score(found, 1.2)
        with self.assertRaises(spicerun.SpiceError):
            rows.score({}, 1.2)

    def test_garbled_log_raises(self):
        log = "r0b0 = 1.2\nr0b1 = garbled\n"
        with self.assertRaises(spicerun.SpiceError):
            rows.score(spicerun.values(log), 1.2)



class Retry(unittest.TestCase):
    def runs(self, failures):
        decks = []

        def run(name, text, folder=None):
            decks.append((name, text))
            if failures:
                raise spicerun.SpiceError(failures.pop(0))
            return "bits = 1\n"
        for name, stand_in in (("run", run), ("deck", lambda title, body, **options: body)):
            self.addCleanup(setattr, spicerun, name, getattr(spicerun, name))
            setattr(spicerun, name, stand_in)
        return decks

    def test_first_run_is_at_the_default(self):
        decks = self.runs([])
        self.assertEqual(rows.run_rows(), "bits = 1\n")
        self.assertEqual([name for name, _ in decks], ["rows"])
        self.assertNotIn("reltol", decks[0][1])
        self.assertNotIn("gear", decks[0][1])

    def test_time_step_failure_runs_with_gear(self):
        decks = self.runs(["rows: doAnalyses: TRAN:  Timestep too small; time = 9.00954e-07"])
        self.assertEqual(rows.run_rows(), "bits = 1\n")
        self.assertEqual([name for name, _ in decks], ["rows", "rows_gear"])
        self.assertIn("option method=gear reltol=5e-3", decks[1][1])

    def test_other_failures_are_not_retried(self):
        decks = self.runs(["rows: singular matrix"])
        with self.assertRaises(spicerun.SpiceError):
            rows.run_rows()
        self.assertEqual(len(decks), 1)

    def test_second_time_step_failure_raises(self):
        self.runs(["rows: Timestep too small", "rows_gear: Timestep too small"])
        with self.assertRaises(spicerun.SpiceError):
            rows.run_rows()


if __name__ == "__main__":
    unittest.main()
