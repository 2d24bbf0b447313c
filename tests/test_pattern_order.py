import unittest

from benches import pattern_stimulus


def run(rows_of, initial=0x0000):
    """Misread bits of the pattern on a memory whose address r reaches the rows rows_of(r)."""
    memory = [initial] * 16
    misses = 0
    for write, row, word in pattern_stimulus.operations():
        targets = rows_of(row)
        if write:
            for target in targets:
                memory[target] = word
        else:
            read = 0xFFFF
            for target in targets:
                read &= memory[target]
            misses += bin(read ^ word).count("1")
    return misses


class PatternOrder(unittest.TestCase):
    def test_counts(self):
        ops = pattern_stimulus.operations()
        self.assertEqual(len(ops), 64)
        self.assertEqual(sum(not write for write, _, _ in ops), 32)

    def test_good_memory_passes(self):
        self.assertEqual(run(lambda row: [row]), 0)

    def test_dead_address_lines_fail(self):
        for bit in range(4):
            with self.subTest(stuck_low=bit):
                self.assertGreater(run(lambda row: [row & ~(1 << bit)]), 0)
            with self.subTest(stuck_high=bit):
                self.assertGreater(run(lambda row: [row | (1 << bit)]), 0)

    def test_two_word_lines_fail(self):
        for other in range(1, 16):
            with self.subTest(also=other):
                self.assertGreater(run(lambda row: [row, other] if row == 0 else [row]), 0)

    def test_read_comes_before_inverse_write(self):
        ops = pattern_stimulus.operations()
        for row in range(16):
            read = ops.index((False, row, pattern_stimulus.board(row)))
            write = ops.index((True, row, ~pattern_stimulus.board(row) & 0xFFFF))
            self.assertEqual(write, read + 1)

    def test_stimulus_lines(self):
        text = "\n".join(pattern_stimulus.lines())
        for name in ["ven l_en", "vwe l_we", "va3 l_a3", "vd15 l_d15", "vcheck check", "vexpect0 expect0", "valternate alternate"]:
            self.assertIn(name + " 0 pwl(", text)


if __name__ == "__main__":
    unittest.main()
