import math
import random
import subprocess

import pytest

from figrix.picode import code_to_lines
from rtlsim import CASES, ROOT, RTL, build, prbs7, run

OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, ACTIVE, IDLE, CENTRE = range(8)


def pack(values, width):
    """Hex of values packed with index 0 in the low bits."""
    total = sum((value & ((1 << width) - 1)) << (width * i) for i, value in enumerate(values))
    return format(total, f"0{(width * len(values) + 3) // 4}x")


def lines_of(row):
    q0, q1, weight = row
    return [int(q0), int(q1)] + [int(bit) for bit in weight]


# INTERPOLATOR CODE

@pytest.fixture(scope="module")
def picode_table(tmp_path_factory):
    rows = run(build(tmp_path_factory.mktemp("picode"), "picode_tb"))
    return {int(row[0]): lines_of(row[1:]) for row in rows}


def test_code_to_lines_matches_picode(picode_table):
    assert sorted(picode_table) == list(range(128))
    for code in range(128):
        q0, q1, lines = code_to_lines(code)
        assert picode_table[code] == [q0, q1, *lines], code


def test_one_line_per_step(picode_table):
    for code in range(128):
        after = picode_table[(code + 1) % 128]
        changed = sum(a != b for a, b in zip(picode_table[code], after))
        assert changed == 1, code


def phase_code_run(tmp_path, stimulus):
    (tmp_path / "stimulus.hex").write_text(
        "".join(f"{(up << 9) | (down << 8) | (override << 7) | target:03x}\n"
                for up, down, override, target in stimulus))
    rows = run(build(tmp_path, "phase_code_tb"), "+stimulus=stimulus.hex", f"+count={len(stimulus)}")
    assert [int(row[0]) for row in rows] == list(range(len(stimulus)))
    codes = [int(row[1]) for row in rows]
    tracking = [int(row[2]) for row in rows]
    lines_i = [lines_of(row[3:6]) for row in rows]
    lines_q = [lines_of(row[6:9]) for row in rows]
    return codes, tracking, lines_i, lines_q


def test_override_approaches_one_step_per_word_when_set_and_released(tmp_path):
    # The loop walks to 10, an override asks for 100 while the loop keeps
    # asking for steps, and the release returns to the loop's 10.
    stimulus = [(1, 0, 0, 0)] * 10 + [(1, 0, 1, 100)] * 50 + [(0, 0, 0, 100)] * 50
    codes, tracking, lines_i, lines_q = phase_code_run(tmp_path, stimulus)
    assert codes[9] == 10
    expected = [10]
    for _ in range(38):
        expected.append((expected[-1] - 1) % 128)
    assert expected[-1] == 100
    assert codes[10:10 + 38] == expected[1:]
    assert codes[48:60] == [100] * 12
    back = [100]
    for _ in range(38):
        back.append((back[-1] + 1) % 128)
    assert back[-1] == 10
    assert codes[60:60 + 38] == back[1:]
    assert codes[98:] == [10] * 12
    assert tracking[:9] == [1] * 9 and not any(tracking[10:97]) and all(tracking[98:])

    previous = None
    for code, line_i, line_q in zip(codes, lines_i, lines_q):
        q0, q1, weight = code_to_lines(code)
        assert line_i == [q0, q1, *weight]
        q0, q1, weight = code_to_lines((code + 32) % 128)
        assert line_q == [q0, q1, *weight]
        if previous is not None:
            step = (code - previous[0]) % 128
            assert step in (0, 1, 127)
            assert sum(a != b for a, b in zip(line_i, previous[1])) == (step != 0)
            assert sum(a != b for a, b in zip(line_q, previous[2])) == (step != 0)
        previous = (code, line_i, line_q)


def test_loop_steps_move_the_code_both_ways(tmp_path):
    stimulus = [(1, 0, 0, 0)] * 3 + [(0, 1, 0, 0)] * 5 + [(0, 0, 0, 0)] * 2
    codes, _, _, _ = phase_code_run(tmp_path, stimulus)
    assert codes == [1, 2, 3, 2, 1, 0, 127, 126, 126, 126]


# PRBS7 REFERENCE

def checker_run(tmp_path, bits, *plusargs):
    words = [sum(bit << i for i, bit in enumerate(bits[w:w + 32])) for w in range(0, len(bits), 32)]
    (tmp_path / "words.hex").write_text("".join(f"{word:08x}\n" for word in words))
    rows = run(build(tmp_path, "prbs7_tb"), "+words=words.hex", f"+count={len(words)}", *plusargs)
    assert [int(row[0]) for row in rows] == list(range(len(words)))
    return rows


def test_reference_seeds_verifies_and_runs_ahead(tmp_path):
    bits = prbs7(32 * 6 + 17)[17:]
    rows = checker_run(tmp_path, bits)
    assert [int(row[1]) for row in rows] == [0, 1, 1, 1, 1, 1]
    for w in range(1, 6):
        reference = int(rows[w][3], 16)
        assert [(reference >> i) & 1 for i in range(32)] == bits[32 * w:32 * w + 32]
        assert int(rows[w][4]) == 0


def test_reference_retries_after_a_wrong_seed(tmp_path):
    generator = random.Random(11)
    bits = [generator.randrange(2) for _ in range(32)] + prbs7(32 * 6, seed=0x2B)
    bits[31] = 1
    rows = checker_run(tmp_path, bits)
    lock = [int(row[1]) for row in rows]
    assert lock[0] == 0
    assert lock[1] == 0 and int(rows[1][4]) > 0
    assert lock[2:] == [1] * 5


def test_errors_count_only_in_test_mode(tmp_path):
    bits = prbs7(32 * 8)
    bits[3 * 32 + 4] ^= 1
    counted = checker_run(tmp_path, bits, "+enable=1")
    # The mismatch of word 3 is registered at its own edge and counted at the next.
    assert [int(row[4]) for row in counted[1:]] == [0, 0, 1, 0, 0, 0, 0]
    assert [int(row[2]) for row in counted] == [0] * 4 + [1] * 4
    not_counted = checker_run(tmp_path, bits, "+enable=0")
    assert [int(row[2]) for row in not_counted] == [0] * 8
    assert [row[1] for row in not_counted] == [row[1] for row in counted]
    assert [row[4] for row in not_counted] == [row[4] for row in counted]
    cleared = checker_run(tmp_path, bits, "+enable=1", "+clear=5")
    assert [int(row[2]) for row in cleared] == [0] * 4 + [1] + [0] * 3
    # Test mode counts with the word that made the error, not the word in
    # which the count is added.
    during = checker_run(tmp_path, bits, "+count_word=3")
    assert [int(row[2]) for row in during] == [0] * 4 + [1] * 4
    after = checker_run(tmp_path, bits, "+count_word=4")
    assert [int(row[2]) for row in after] == [0] * 8


# WORD MEASURES AND LMS

IDLE_WORD = ([0] * 32, [0] * 32, [0] * 32, [0] * 32, 0, 0, 0)
STALE_WORDS = 4
RESET_MAIN = 24                 # main tap out of reset
ADAPTED = (0, 2, 3)             # pre, post1 and post2; the main tap is held

# The largest detector sums of real words, 6 on every pair of samples: an
# inner level then full scale with the same sign, or full scale then an
# inner level with the sign changing, and the reverse for the late word.
EARLY_WORD = [4, 7, 3, 0] * 8
LATE_WORD = [7, 4, 0, 3] * 8


def lms_model(words, threshold, divider=0, initial_main=24):
    """Sign-sign LMS as the logic does it: taps out of reset and after each edge.

    A sample counts when its decision differs from the expected bit (the
    reference in training, the decision otherwise) or when |y| is below the
    main tap of that edge. Its error sign is -a. A word's counts, error
    signs and code signs are registered at its own edge, the next edge
    registers each tap's correlation, 2 agree - counted, with that word's
    enable and load, and the edge after it adds the correlation to the
    tap's sum. A sum beyond threshold * 2^divider either way gives a step
    against its sign and clears it. The step lands one edge later again, and
    only when that edge is enabled too. A tap that moves adds nothing for the
    next four enabled edges, and the step found at the edge where it moved
    is dropped. The main tap takes the initial value at every enabled or
    loading edge and never steps. Out of reset the registers are zero.
    """
    taps = [0, RESET_MAIN, 0, 0]
    pending = [0, 0, 0, 0]
    settle = [0, 0, 0, 0]
    sums = [0, 0, 0, 0]
    held = [0, 0, 0, 0]
    held_valid = False
    counted = [0] * 32
    e_positive = [0] * 32
    x_sign = [0] * 32
    tail = [0, 0]
    limit = threshold << divider
    history = [list(taps)]
    for y, codes, decisions, reference, use_reference, enable, load in words:
        expected = reference if use_reference else decisions
        marginal = [int(expected[n] != decisions[n] or abs(y[n]) < taps[1]) for n in range(32)]
        x_positive = tail + x_sign
        active = sum(counted[:31])
        correlation = [2 * sum(counted[n] and e_positive[n] == x_positive[n + 3 - j] for n in range(31)) - active
                       for j in range(4)]
        if load:
            taps = [0, initial_main, 0, 0]
            pending = [0, 0, 0, 0]
            settle = [STALE_WORDS] * 4
            sums = [0, 0, 0, 0]
        elif enable:
            new_taps = [min(max(tap + step, -32), 31) for tap, step in zip(taps, pending)]
            new_taps[1] = initial_main
            moved = [j != 1 and new_taps[j] != taps[j] for j in range(4)]
            steps = [0, 0, 0, 0]
            for j in ADAPTED:
                total = sums[j] + held[j]
                if held_valid and settle[j] == 0:
                    steps[j] = -1 if total > limit else 1 if total < -limit else 0
                if moved[j] or steps[j]:
                    sums[j] = 0
                elif held_valid and settle[j] == 0:
                    sums[j] = total
            pending = [0 if stepped else step for step, stepped in zip(steps, moved)]
            settle = [STALE_WORDS if stepped else max(value - 1, 0) for value, stepped in zip(settle, moved)]
            taps = new_taps
        else:
            pending = [0, 0, 0, 0]
        held = correlation
        held_valid = bool(enable and not load)
        tail = x_sign[30:32]
        counted = marginal
        e_positive = [1 - bit for bit in expected]
        x_sign = [int(code >= 4) for code in codes]
        history.append(list(taps))
    return history


def mm_model(words, offset=0):
    """Detector outputs in the rows of word_run: 0 out of reset, then each word two edges on.

    The decisions are the codes' own signs. The partial sums are zero out of
    reset, so the first edge reports 2 * 0 - 448 less the offset.
    """
    previous = 0
    sums = [-448]
    for codes in words:
        x = [2 * code - 7 for code in [previous] + codes]
        d = [1 if value > 0 else -1 for value in x]
        sums.append(sum(x[n] * d[n - 1] - x[n - 1] * d[n] for n in range(1, 33)))
        previous = codes[31]
    return [0] + [min(max(value - offset, -512), 511) for value in sums]


def word_run(tmp_path, words, *plusargs):
    """Sums, quiet flags, small counts and taps out of reset and after every edge."""
    lines = []
    for y, codes, decisions, reference, use_reference, enable, load in words:
        lines.append(" ".join([pack(y, 11), pack(codes, 3), pack(decisions, 1), pack(reference, 1),
                               str(use_reference * 4 + enable * 2 + load)]))
    (tmp_path / "words.txt").write_text("\n".join(lines) + "\n")
    rows = run(build(tmp_path, "word_tb"), "+stimulus=words.txt", *plusargs)
    assert [int(row[0]) for row in rows] == list(range(len(words) + 2))
    return ([int(row[1]) for row in rows], [int(row[2]) for row in rows],
            [int(row[3]) for row in rows], [[int(value) for value in row[4:8]] for row in rows])


def measure_words(code_words):
    return [([0] * 32, codes, [int(code >= 4) for code in codes], [0] * 32, 0, 0, 0) for codes in code_words]


def sampled_word(bits, pulse, offset):
    """Codes and bits of 32 bits through a three-term pulse (h(-1), h(0), h(+1))."""
    codes = []
    for n in range(offset, offset + 32):
        symbols = [2 * bits[n + 1] - 1, 2 * bits[n] - 1, 2 * bits[n - 1] - 1]
        x = sum(h * b for h, b in zip(pulse, symbols))
        assert x % 2 == 1 and -7 <= x <= 7
        codes.append((x + 7) // 2)
    return codes, bits[offset:offset + 32]


def pulse_words(pulse, count, seed=0x7F):
    bits = prbs7(32 * count + 2, seed=seed)
    return [sampled_word(bits, pulse, 1 + 32 * w) for w in range(count)]


@pytest.mark.parametrize("first, second", [
    ((1, 4, 2), (2, 4, 1)),    # early, then late
    ((2, 4, 1), (1, 4, 2)),    # late, then early
    ((0, 5, 2), (2, 5, 0)),
    ((2, 5, 0), (0, 5, 2)),
])
def test_mm_sign_early_and_late(tmp_path, first, second):
    pulses = [first] * 8 + [second] * 8
    measured = pulse_words(first, 8) + pulse_words(second, 8, seed=0x35)
    # The main cursor outweighs the others, so every code's sign is its bit.
    for codes, bits in measured:
        assert [int(code >= 4) for code in codes] == bits
    sums, _, _, _ = word_run(tmp_path, measure_words([codes for codes, _ in measured]))
    assert sums == mm_model([codes for codes, _ in measured])
    # Row w + 2 holds word w. The first word of each pulse carries the
    # boundary with the one before.
    for w in (*range(1, 8), *range(9, 16)):
        early = pulses[w][2] > pulses[w][0]
        assert (sums[w + 2] > 0) == early and sums[w + 2] != 0, (w, pulses[w], sums[w + 2])


def test_mm_sum_matches_model_on_random_words(tmp_path):
    generator = random.Random(5)
    measured = [[generator.randrange(8) for _ in range(32)] for _ in range(12)]
    measured += [EARLY_WORD, EARLY_WORD, LATE_WORD, LATE_WORD]
    sums, _, _, _ = word_run(tmp_path, measure_words(measured))
    assert sums == mm_model(measured)
    # Full scale meets full scale across the boundary of the first late word.
    assert sums[:2] == [0, -448] and sums[-3:] == [192, -186, -192]


@pytest.mark.parametrize("offset", [40, -40, 127, -128])
def test_mm_offset_comes_off_the_sum_and_saturates(tmp_path, offset):
    measured = [codes for codes, _ in pulse_words((1, 4, 2), 4) + pulse_words((2, 4, 1), 4, seed=0x35)]
    measured += [EARLY_WORD, EARLY_WORD, LATE_WORD, LATE_WORD]
    sums, _, _, _ = word_run(tmp_path, measure_words(measured), f"+lock_offset={offset}")
    assert sums == mm_model(measured, offset)
    assert sums[-3] == 192 - offset and sums[-1] == -192 - offset
    # A real word's sum stays within 192 either way, so only the first edge
    # out of reset, with its partial sums at zero, can reach a rail.
    assert sums[:2] == [0, -512 if offset > 64 else -448 - offset]


def prbs_word(w, level=5, seed=0x7F):
    bits = prbs7(32 * (w + 1), seed=seed)[32 * w:]
    codes = [3 + (level + 1) // 2 if bit else 3 - (level - 1) // 2 for bit in bits]
    return codes, bits


def test_quiet_on_middle_codes_and_few_transitions(tmp_path):
    generator = random.Random(8)
    middle = [generator.choice((3, 4)) for _ in range(32)]
    busy_codes, _ = prbs_word(0)
    words = [
        middle,                   # every code 3 or 4
        busy_codes,               # PRBS7, about 16 transitions
        [6] * 32,                 # no transition
        [6] * 16 + [1] * 16,      # one
        [6, 6, 1, 1, 5, 5, 2, 2] * 4,  # 16, and no code repeats four samples on
    ]
    sums, quiet, _, _ = word_run(tmp_path, measure_words(words), "+min_transitions=4")
    # Quiet out of reset and after the first edge, then each word two edges
    # on, as the detector's sum.
    assert quiet == [1, 1, 1, 0, 1, 1, 0]
    assert sums == mm_model(words)
    # Exactly the threshold is busy and one more quiet. The first sign is
    # compared with the sign 0 out of reset, so the word has four.
    pattern = [1] * 10 + [0] * 8 + [1] * 7 + [0] * 7
    stream = measure_words([[6 if bit else 1 for bit in pattern]])
    transitions = sum(a != b for a, b in zip([0] + pattern, pattern))
    assert transitions == 4
    _, quiet_at, _, _ = word_run(tmp_path, stream, f"+min_transitions={transitions}")
    _, quiet_above, _, _ = word_run(tmp_path, stream, f"+min_transitions={transitions + 1}")
    assert quiet_at == [1, 1, 0] and quiet_above == [1, 1, 1]
    # With no minimum only middle codes are quiet, and the first edge still
    # reads its reset registers as a quiet word.
    _, quiet_never, _, _ = word_run(tmp_path, stream, "+min_transitions=0")
    assert quiet_never == [1, 1, 0]


def test_quiet_on_a_word_that_repeats_every_four_samples(tmp_path):
    # Frozen slices each keep one code, so the word repeats every four
    # samples however many sign changes it has. One code off the pattern,
    # with the same sign, makes the word busy again.
    busy_codes, _ = prbs_word(0)
    periodic = [6, 6, 1, 1] * 8                 # 16 transitions
    broken = periodic[:31] + [2]                # the same signs
    words = [
        busy_codes,
        periodic,
        busy_codes,
        [7, 0, 5, 2] * 8,                       # a sign change on every sample
        prbs_word(1)[0],
        broken,
    ]
    for w in (0, 4):
        assert any(words[w][n] != words[w][n - 4] for n in range(4, 32))
    sums, quiet, _, _ = word_run(tmp_path, measure_words(words), "+min_transitions=4")
    assert quiet == [1, 1, 0, 1, 0, 1, 0, 0]
    assert sums == mm_model(words)
    # The repetition alone makes the word quiet, with no minimum of transitions.
    _, quiet_never, _, _ = word_run(tmp_path, measure_words(words), "+min_transitions=0")
    assert quiet_never == [1, 1, 0, 1, 0, 1, 0, 0]


def lms_words(count, magnitude, mode="dd", enable=1, seed=0x7F):
    words = []
    for w in range(count):
        codes, bits = prbs_word(w % 8, seed=seed)
        y = [magnitude if bit else -magnitude for bit in bits]
        words.append((y, codes, bits, bits, int(mode == "train"), enable, 0))
    return words


def frozen(word):
    return word[:5] + (0, 0)


def taps_of(rows, tap):
    return [row[tap] for row in rows]


# Words whose only counted samples are 2, 6, .. 30, each with |y| = 5 and
# decision 1, so that every error sign is 0. The code signs that the four
# taps pair with those samples lie on samples 3 mod 4 (pre), 2 mod 4 (main),
# 1 mod 4 (post1) and 0 mod 4 (post2), so each tap's correlation is set on
# its own: 2 zeros - 8 over its eight code signs.
COUNTED = range(2, 31, 4)


def correlated_word(post1, pre=0, post2=0, enable=1):
    """A word of the given pre, post1 and post2 correlations, each even and within 8."""
    signs = [1] * 32
    for tap, lag in ((pre, 1), (post1, -1), (post2, -2)):
        zeros = (tap + 8) // 2
        assert tap % 2 == 0 and 0 <= zeros <= 8
        for k, n in enumerate(COUNTED):
            signs[n + lag] = int(k >= zeros)
    y = [5 if n in COUNTED else 100 for n in range(32)]
    codes = [6 if sign else 1 for sign in signs]
    return (y, codes, [1] * 32, [1] * 32, 0, enable, 0)


def isi_words(count, lag, sign, mode="train"):
    """Training words whose decisions are wrong where a cursor `lag` samples away (+1 the one
    before) tips them: against its neighbour's bit for sign +1, with it for sign -1. The codes
    carry the sent bits, and every |y| is 30, above the main tap."""
    bits = prbs7(32 * count + 8)
    words = []
    for w in range(count):
        sent = bits[32 * w + 4:32 * w + 36]
        neighbour = [bits[32 * w + 4 + n - lag] for n in range(32)]
        wrong = [(a != b) if sign > 0 else (a == b) for a, b in zip(sent, neighbour)]
        decisions = [1 - a if flip else a for a, flip in zip(sent, wrong)]
        y = [30 if d else -30 for d in decisions]
        codes = [6 if a else 1 for a in sent]
        words.append((y, codes, decisions, sent, int(mode == "train"), 1, 0))
    return words


# The first edge takes its steps from the reset registers, so the known
# answers below start with a frozen word.

@pytest.mark.parametrize("mode", ["train", "dd"])
def test_lms_rests_on_an_open_eye_and_holds_the_main_tap(tmp_path, mode):
    # |y| at the main tap is not marginal, so with the smallest limit no tap
    # moves. One LSB below it every sample counts, the main tap's products
    # all disagree (-31 a word), and still only the other taps move.
    words = lms_words(120, RESET_MAIN, mode)
    _, _, _, taps = word_run(tmp_path, words, "+threshold=0")
    assert taps == [[0, RESET_MAIN, 0, 0]] * 122
    words = lms_words(120, RESET_MAIN - 1, mode)
    _, _, _, taps = word_run(tmp_path, words, "+threshold=0")
    assert taps_of(taps, 1) == [RESET_MAIN] * 122
    assert any(row != [0, RESET_MAIN, 0, 0] for row in taps)
    assert taps == lms_model(words + [IDLE_WORD], threshold=0)


def test_lms_main_tap_follows_the_initial_value(tmp_path):
    # Out of reset the main tap is 24, and every enabled or loading edge
    # gives it INITIAL_TAP, whatever the products say.
    words = lms_words(12, 10)
    words[0] = frozen(words[0])
    words[7] = words[7][:6] + (1,)
    _, _, _, taps = word_run(tmp_path, words, "+threshold=0", "+initial_main=18")
    assert taps_of(taps, 1) == [RESET_MAIN] * 2 + [18] * 12
    assert taps == lms_model(words + [IDLE_WORD], threshold=0, initial_main=18)


@pytest.mark.parametrize("tap, lag", [(2, 1), (0, -1), (3, 2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_lms_steps_the_tap_that_tips_wrong_decisions_against_it(tmp_path, tap, lag, sign):
    # A cursor that tips decisions the wrong way when its bit differs from
    # the sent one is too large, and its tap falls; one that tips them when
    # the bits agree is too small, and its tap rises. Directed by the
    # decisions themselves the same words count no sample, and no tap moves.
    words = isi_words(40, lag, sign)
    words[0] = frozen(words[0])
    _, _, _, taps = word_run(tmp_path, words, "+threshold=10")
    moved = taps_of(taps, tap)
    steps = [after - before for before, after in zip(moved, moved[1:])]
    assert set(steps) == {0, -sign}
    assert abs(moved[-1]) >= 5
    assert taps_of(taps, 1) == [RESET_MAIN] * 42
    assert taps == lms_model(words + [IDLE_WORD], threshold=10)
    directed = [word[:4] + (0,) + word[5:] for word in words]
    _, _, _, rested = word_run(tmp_path, directed, "+threshold=0")
    assert rested == [[0, RESET_MAIN, 0, 0]] * 42


def test_lms_reads_the_mode_with_the_words_own_signs(tmp_path):
    # Word 5 alone is in training, so its wrong decisions alone count: one
    # step of post1 down, its correlation registered at the edge of word 6,
    # the step found at that of word 7 and landing at word 8.
    words = [word[:4] + (int(w == 5),) + word[5:] for w, word in enumerate(isi_words(12, 1, 1))]
    words[0] = frozen(words[0])
    _, _, _, taps = word_run(tmp_path, words, "+threshold=4")
    assert taps_of(taps, 2) == [0] * 9 + [-1] * 5
    assert taps == lms_model(words + [IDLE_WORD], threshold=4)


@pytest.mark.parametrize("threshold, divider", [(5, 2), (10, 1), (20, 0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_lms_steps_once_the_sum_passes_the_limit(tmp_path, threshold, divider, sign):
    # 4 a word against a limit of 20: the sum is 20 after five words, not
    # beyond it, and 24 after six, so the step is found at the edge of word
    # 7, a word after its correlation is registered, and lands at that of
    # word 8. Half or twice the limit would step at word 4 or 12.
    words = [frozen(correlated_word(4 * sign))] + [correlated_word(4 * sign)] * 15
    _, _, _, taps = word_run(tmp_path, words, f"+threshold={threshold}", f"+divider={divider}")
    assert taps_of(taps, 2)[:10] == [0] * 9 + [-sign]
    assert taps_of(taps, 0) == [0] * 18 and taps_of(taps, 3) == [0] * 18
    assert taps == lms_model(words + [IDLE_WORD], threshold=threshold, divider=divider)


@pytest.mark.parametrize("sign", [1, -1])
def test_lms_sum_carries_across_a_change_of_sign(tmp_path, sign):
    # Three words of 4 one way leave 12, which 4 the other way must first
    # take back: the sum passes -20 after 3 + 3 + 6 words, and the step lands
    # two edges after the last of them. A sum kept per sign, or cleared on a
    # change of sign, would step three words sooner.
    words = [frozen(correlated_word(4 * sign))] + [correlated_word(4 * sign)] * 2
    words += [correlated_word(-4 * sign)] * 14
    _, _, _, taps = word_run(tmp_path, words, "+threshold=5", "+divider=2")
    assert taps_of(taps, 2)[:16] == [0] * 15 + [sign]
    assert taps == lms_model(words + [IDLE_WORD], threshold=5, divider=2)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_lms_matches_model_on_random_words(tmp_path, seed):
    generator = random.Random(seed)
    words = []
    for w in range(40):
        codes = [generator.randrange(8) for _ in range(32)]
        y = [generator.randrange(-40, 40) for _ in range(32)]
        decisions = [int(value > 0) for value in y]
        reference = [generator.randrange(2) for _ in range(32)]
        words.append((y, codes, decisions, reference, int(w < 20), int(w % 7 != 3), int(w == 30)))
    plusargs = [f"+threshold={2 * seed}", f"+divider={seed - 1}", "+initial_main=12"]
    _, _, _, taps = word_run(tmp_path, words, *plusargs)
    assert taps == lms_model(words + [IDLE_WORD], threshold=2 * seed, divider=seed - 1, initial_main=12)
    assert len({tuple(row) for row in taps}) > 3


def test_lms_drops_the_steps_of_a_word_before_a_frozen_one(tmp_path):
    # Word 2 is frozen, so its edge adds nothing and registers no valid
    # correlation, and the step found at the edge of word 3 from word 1 is
    # dropped at word 4's, which takes none from the frozen word either. The
    # step lands at the edge of word 5, two words after it lands when no word
    # but the first is frozen.
    words = [correlated_word(8)] * 7
    words[0] = frozen(words[0])
    free = list(words)
    words[2] = frozen(words[2])
    _, _, _, taps = word_run(tmp_path, words, "+threshold=4")
    assert taps_of(taps, 2) == [0] * 6 + [-1] * 3
    assert taps == lms_model(words + [IDLE_WORD], threshold=4)
    assert [row[2] for row in lms_model(free + [IDLE_WORD], threshold=4)] == [0] * 4 + [-1] * 5


def test_lms_settles_four_words_after_a_step(tmp_path):
    # Every word steps post1 down. The step found at the edge of word 2 moves
    # the tap at word 3, which drops the step it finds itself, and words 4 to
    # 7 add nothing, so the next move would come at word 9, where the load
    # sets every counter to four instead. The first step after the load
    # lands at word 15. Frozen word 19 does not count, so the next lands at
    # word 22, not 21.
    words = [correlated_word(8)] * 26
    for w in (0, 19):
        words[w] = frozen(words[w])
    words[9] = words[9][:6] + (1,)
    _, _, _, taps = word_run(tmp_path, words, "+threshold=4")
    assert taps_of(taps, 2) == [0] * 4 + [-1] * 6 + [0] * 6 + [-1] * 7 + [-2] * 5
    assert taps == lms_model(words + [IDLE_WORD], threshold=4)


def test_lms_holds_when_disabled_and_counts_small_outputs(tmp_path):
    words = lms_words(5, 120, enable=0)
    y = [30, -30, 39, -39, 41, -41, 100] * 4 + [0] * 4
    codes, bits = prbs_word(0)
    words.append((y, codes, bits, bits, 0, 0, 0))
    _, _, small, taps = word_run(tmp_path, words, "+target=80")
    assert taps == [[0, RESET_MAIN, 0, 0]] * 8
    # Samples 0, 5, .. 30 are counted at their own edge: y = 30, -41, -39,
    # -30, 100, 41, 0. The idle word's zeros are all small.
    assert small == [0] * 6 + [4, 7]


@pytest.mark.parametrize("target, count", [(80, 2), (81, 4)])
def test_lms_small_outputs_lie_below_half_the_target(tmp_path, target, count):
    # Samples 0, 5, .. 30 at 40, 39, 41, -38, 100, -100 and 40: below 40 for
    # a target of 80, below 40.5 for 81.
    codes, bits = prbs_word(0)
    y = [0] * 32
    for n, value in zip(range(0, 32, 5), (40, 39, 41, -38, 100, -100, 40)):
        y[n] = value
    words = [(y, codes, bits, bits, 0, 0, 0)]
    _, _, small, _ = word_run(tmp_path, words, f"+target={target}")
    assert small[1] == count


# PHASE LOOP

def loop_run(tmp_path, stimulus, *plusargs):
    """Rows of (sum, update, rotate, fast, clear_rate, clear_lock), then search, load_rate (which loads
    +held), filtered and coarse, each 0 where not given."""
    stimulus = [tuple(row) + (0,) * (10 - len(row)) for row in stimulus]
    (tmp_path / "loop.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in stimulus))
    rows = run(build(tmp_path, "phase_loop_tb"), "+stimulus=loop.txt", *plusargs)
    assert [int(row[0]) for row in rows] == list(range(len(stimulus)))
    return [[int(value) for value in row[1:]] for row in rows]


def test_loop_fast_gear_steps_every_word_on_the_sign(tmp_path):
    errors = [40, 2, 100, -6, -300, 0, 8]
    rows = loop_run(tmp_path, [(e, 1, 1, 1, 0, 0) for e in errors], "+gain=0")
    assert [row[0] for row in rows] == [1, 1, 1, -1, -1, 0, 1]


def test_loop_fast_gear_settling_takes_back_its_overshoot_then_waits(tmp_path):
    # Every word on the sign until it turns, three more steps the new way
    # whatever the detector says, then the slow gear's agreeing words.
    errors = [40, 2, 100, -6, 300, 0, 8, 8, 8, 8, 8, 8]
    rows = loop_run(tmp_path, [(e, 1, 1, 1, 0, 0) for e in errors], "+gain=0", "+agree=3", "+settle=1")
    assert [row[0] for row in rows] == [1, 1, 1, -1, -1, -1, -1, 0, 0, 1, 0, 0]


def test_loop_settling_fast_gear_comes_back_after_a_long_run(tmp_path):
    # After the turn and the steps back, 16 words of one sign mean the loop
    # slews again, and it steps every word.
    errors = [5] * 2 + [-5] + [-5] * 3 + [5] * 24
    rows = loop_run(tmp_path, [(e, 1, 1, 1, 0, 0) for e in errors], "+gain=0", "+agree=6", "+settle=1")
    steps = [row[0] for row in rows]
    assert steps[:6] == [1, 1, -1, -1, -1, -1]
    slow = steps[6:22]
    assert slow.count(1) == 2 and slow.count(-1) == 0
    assert steps[23:] == [1] * (len(steps) - 23)


def test_loop_first_sign_after_clear_lock_is_no_turn_to_settle(tmp_path):
    # The sign remembered from before CDR_LOCK is stale, so the first word
    # after clear_lock that differs from it starts no steps back.
    stimulus = [(10, 1, 1, 1, 0, 0)] * 2 + [(10, 1, 1, 1, 0, 1)] + [(-10, 1, 1, 1, 0, 0)] * 3 \
        + [(10, 1, 1, 1, 0, 0)] * 3
    rows = loop_run(tmp_path, stimulus, "+gain=0", "+agree=6", "+settle=1")
    # Word 6 is the first turn, with its own step and three steps back after it
    assert [row[0] for row in rows] == [1, 1, 1, -1, -1, -1, 1, 1, 1]


def test_loop_search_steps_up_whatever_the_sum(tmp_path):
    # The detector turned during the search, so afterwards the fast gear
    # waits for agreeing words and takes no steps back.
    errors = [-40, 0, -300, 60, -8, -8, -8]
    search = [1, 1, 1, 1, 0, 0, 0]
    rows = loop_run(tmp_path, [(e, 1, 1, 1, 0, 0, s) for e, s in zip(errors, search)], "+gain=0", "+agree=3",
                    "+settle=1")
    assert [row[0] for row in rows] == [1, 1, 1, 1, 0, 0, -1]


def test_loop_slow_gear_waits_for_agreeing_words(tmp_path):
    errors = [10] * 7 + [-10] * 2 + [10] * 3 + [-10] * 4
    rows = loop_run(tmp_path, [(e, 1, 1, 0, 0, 0) for e in errors], "+agree=3", "+gain=0")
    assert [row[0] for row in rows] == [0, 0, 1, 0, 0, 1, 0, 0, 0, 0, 0, 1, 0, 0, -1, 0]
    frozen = loop_run(tmp_path, [(10, 0, 1, 0, 0, 0)] * 6, "+agree=3")
    assert [row[0] for row in frozen] == [0] * 6 and [row[1] for row in frozen] == [0] * 6


def test_loop_integral_rate_and_rotation(tmp_path):
    # 51 positive words at gain 4 give a rate of 204/1024 step per word,
    # which then turns the code about one step in five words with the
    # detector frozen, and the other way after the rate is mirrored.
    stimulus = [(50, 1, 0, 0, 0, 0)] * 51 + [(0, 0, 1, 0, 0, 0)] * 50
    rows = loop_run(tmp_path, stimulus, "+gain=4", "+agree=15")
    assert rows[50][1] == 204
    assert [row[1] for row in rows[51:]] == [204] * 50
    steps = [row[0] for row in rows[51:]]
    assert steps.count(1) == 9 and steps.count(-1) == 0
    stimulus = [(-50, 1, 0, 0, 0, 0)] * 51 + [(0, 0, 1, 0, 0, 0)] * 50
    rows = loop_run(tmp_path, stimulus, "+gain=4", "+agree=15")
    assert rows[50][1] == -204
    steps = [row[0] for row in rows[51:]]
    assert steps.count(-1) == 9 and steps.count(1) == 0
    cleared = loop_run(tmp_path, stimulus[:51] + [(0, 0, 1, 0, 1, 0)] + stimulus[51:60])
    assert [row[1] for row in cleared[51:]] == [0] * 10


def test_loop_load_rate_takes_the_held_rate(tmp_path):
    # The integral reaches 204 as above. A load in a word that also updates
    # takes the held -102 alone, and the code then turns down one step in
    # about ten words: 101 words of -102 are 10.06 steps.
    build_up = [(50, 1, 0, 0, 0, 0)] * 51
    turning = [(0, 0, 1, 0, 0, 0)] * 101
    rows = loop_run(tmp_path, build_up + [(50, 1, 0, 0, 0, 0, 0, 1)] + turning, "+gain=4", "+agree=15",
                    "+held=-102")
    assert rows[50][1] == 204 and rows[51][1] == -102
    assert [row[1] for row in rows[52:]] == [-102] * 101
    steps = [row[0] for row in rows[52:]]
    assert steps.count(-1) == 10 and steps.count(1) == 0
    # Without a load an update adds the gain to 204; a load without an
    # update takes the held 300; a clear in the same word as a load wins.
    rows = loop_run(tmp_path, build_up + [(50, 1, 0, 0, 0, 0)] + [(0, 0, 0, 0, 0, 0, 0, 1)]
                    + [(0, 0, 0, 0, 1, 0, 0, 1), (0, 0, 0, 0, 0, 0)], "+gain=4", "+agree=15", "+held=300")
    assert [row[1] for row in rows[50:]] == [204, 208, 300, 0, 0]


def test_loop_lock_on_reversals_and_stuck_on_one_sign(tmp_path):
    # The first sign after reset is no turn, so the fourth turn comes on the sixth word.
    errors = [-10, 10, -10, 10, -10, 10, -10]
    rows = loop_run(tmp_path, [(e, 1, 1, 1, 0, 0) for e in errors], "+gain=0")
    assert [row[2] for row in rows] == [0, 0, 0, 0, 1, 1, 1]
    rows = loop_run(tmp_path, [(10, 1, 1, 0, 0, 0)] * 20, "+gain=0", "+stuck=12")
    assert [row[3] for row in rows] == [0] * 11 + [1] * 9
    assert not any(row[2] for row in rows)


# FILTERED GEAR
# A filtered word is (sum, update, rotate, 0, 0, 0, 0, 0, 1, coarse). Every
# filtered run starts with one unfiltered word, as the lane enters ACTIVE
# and CENTRE from other states, because the count of summed words has no
# reset of its own and is cleared outside the filtered gear.

def filtered(errors, coarse=0, update=None):
    update = [1] * len(errors) if update is None else update
    return [(0, 1, 1, 0, 0, 0)] + [(error, flag, 1, 0, 0, 0, 0, 0, 1, coarse)
                                   for error, flag in zip(errors, update)]


def steps_of(rows):
    return [row[0] for row in rows[1:]]


def step_words(rows):
    return [w for w, step in enumerate(steps_of(rows)) if step]


@pytest.mark.parametrize("sign", [1, -1])
def test_loop_filtered_gear_steps_past_eight_times_agree_words_then_holds(tmp_path, sign):
    # With AGREE_WORDS 3 the limit is 24. Six a word make 24 after four
    # words, not past it, and 30 after five, so the first step comes in word
    # 4. The next five update words are held and the sum starts again from
    # zero in word 10, so the steps come every ten words. Half or twice the
    # limit would step in word 2 or 8.
    rows = loop_run(tmp_path, filtered([6 * sign] * 30), "+agree=3", "+gain=0")
    assert steps_of(rows) == ([0] * 4 + [sign] + [0] * 5) * 3
    assert not any(row[1] for row in rows)


@pytest.mark.parametrize("sign", [1, -1])
def test_loop_coarse_gear_steps_past_agree_words(tmp_path, sign):
    # Coarse, the limit is AGREE_WORDS alone: two a word pass 3 in the
    # second word, and after each hold again two words on.
    rows = loop_run(tmp_path, filtered([2 * sign] * 16, coarse=1), "+agree=3", "+gain=0")
    assert steps_of(rows) == ([0, sign] + [0] * 5) * 2 + [0, sign]


def test_loop_filtered_sum_carries_both_signs(tmp_path):
    # 20, then 10, then 30: the sum passes 24 only in the third word; then
    # -20, -10, -30 after the hold step down in the same way.
    errors = [20, -10, 20] + [99] * 5 + [-20, 10, -20, 0]
    rows = loop_run(tmp_path, filtered(errors), "+agree=3", "+gain=0")
    assert step_words(rows) == [2, 10] and steps_of(rows)[10] == -1


def test_loop_filtered_gear_counts_update_words_only(tmp_path):
    # Words without an update neither add to the sum nor count down the hold,
    # and a sum far past the limit steps only once.
    errors = [6, 6, 300, 6, 6, 300] + [300] * 5 + [6] * 12
    update = [1, 0, 0, 1, 1, 1] + [0, 1, 0, 1, 1] + [1] * 12
    rows = loop_run(tmp_path, filtered(errors, update=update), "+agree=3", "+gain=0")
    # Sums 6, 12, 18 and 318: the step in word 5. The hold ends with the
    # fifth update word after it, word 12, and 6 a word then step in word 17.
    assert step_words(rows) == [5, 17]


def test_loop_filtered_integral_moves_only_on_a_step(tmp_path):
    # The integral takes the gain once a filtered step, whatever the words
    # between them say: 4 after the first step and 8 after the second. The
    # slow gear outside ACTIVE and CENTRE adds it on every word's sign.
    rows = loop_run(tmp_path, filtered([6] * 20), "+agree=3", "+gain=4")
    assert [row[1] for row in rows[1:]] == [0] * 4 + [4] * 10 + [8] * 6
    rows = loop_run(tmp_path, filtered([-6] * 20), "+agree=3", "+gain=4")
    assert [row[1] for row in rows[1:]] == [0] * 4 + [-4] * 10 + [-8] * 6
    slow = loop_run(tmp_path, [(6, 1, 1, 0, 0, 0)] * 5, "+agree=3", "+gain=4")
    assert [row[1] for row in slow] == [4, 8, 12, 16, 20]


def test_loop_filtered_gear_clears_on_clear_lock_and_outside_it(tmp_path):
    # A clear of the lock, or a word outside the filtered gear (here without
    # an update, so that the slow gear takes no step of its own), drops the
    # sum of 18, so the step needs five words again.
    for interruption in [(6, 1, 1, 0, 0, 1, 0, 0, 1, 0), (6, 0, 1, 0, 0, 0, 0, 0, 0, 0)]:
        stimulus = filtered([6] * 3) + [interruption] + [(6, 1, 1, 0, 0, 0, 0, 0, 1, 0)] * 6
        rows = loop_run(tmp_path, stimulus, "+agree=3", "+gain=0")
        assert step_words(rows) == [8]
    rows = loop_run(tmp_path, filtered([6] * 10), "+agree=3", "+gain=0")
    assert step_words(rows) == [4]


@pytest.mark.parametrize("stuck_words, steps", [(64, 8), (40, 5)])
def test_loop_filtered_stuck_on_a_run_of_slewing_steps(tmp_path, stuck_words, steps):
    # A sum far past the limit steps on the first word after each hold, so a
    # step every six words, all one way: stuck after STUCK_WORDS / 8 of them.
    rows = loop_run(tmp_path, filtered([100] * 60), "+agree=3", "+gain=0", f"+stuck={stuck_words}")
    assert step_words(rows)[:steps] == list(range(0, 6 * steps, 6))
    stuck = [row[3] for row in rows[1:]]
    assert stuck == [0] * (6 * (steps - 1)) + [1] * (60 - 6 * (steps - 1))


def test_loop_filtered_stuck_needs_a_register_of_eight_words_or_more(tmp_path):
    rows = loop_run(tmp_path, filtered([100] * 60), "+agree=3", "+gain=0", "+stuck=7")
    assert len(step_words(rows)) == 10 and not any(row[3] for row in rows)


def test_loop_filtered_steady_sign_is_no_loss_of_lock(tmp_path):
    # Three a word, 300 words of one sign: a step up every fourteen words,
    # each on the ninth summed word, none of them slewing. The slow gear of
    # the other states calls the same words stuck after 64.
    rows = loop_run(tmp_path, filtered([3] * 300), "+agree=3", "+gain=0", "+stuck=64")
    assert step_words(rows) == list(range(8, 300, 14))
    assert not any(row[3] for row in rows)
    slow = loop_run(tmp_path, [(3, 1, 1, 0, 0, 0)] * 100, "+agree=3", "+gain=0", "+stuck=64")
    assert [row[3] for row in slow] == [0] * 63 + [1] * 37


def test_loop_filtered_alternating_steps_are_no_loss_of_lock(tmp_path):
    # The sign stays positive in five words of six, but the summed words
    # take the loop up and down in turn, each step the first word after its
    # hold: no run of one direction, so never stuck.
    cycle = [60] + [2] * 5 + [-60] + [2] * 5
    rows = loop_run(tmp_path, filtered(cycle * 10), "+agree=3", "+gain=0", "+stuck=16")
    assert steps_of(rows)[:13] == [1] + [0] * 5 + [-1] + [0] * 5 + [1]
    assert len(step_words(rows)) == 20
    assert not any(row[3] for row in rows)


def test_loop_filtered_slow_step_starts_the_run_again(tmp_path):
    # Seven slewing steps, then one on the fifth summed word after its hold,
    # which is not slewing, then seven more, and one on the fourth summed
    # word, which is: stuck with that last one, at STUCK_WORDS 64.
    fast = [100] + [0] * 5
    errors = fast * 7 + [5] * 4 + fast + fast * 7 + [5] * 3 + fast + [0] * 6
    rows = loop_run(tmp_path, filtered(errors), "+agree=3", "+gain=0", "+stuck=64")
    found = step_words(rows)
    assert len(found) == 16
    stuck = [row[3] for row in rows[1:]]
    assert stuck.index(1) == found[15] and all(stuck[found[15]:])


# HELD RATE

SETTLE_WORDS = 128                   # ACTIVE words before the first window
BLOCK_WORDS = 64
SPANS = (128, 256, 512, 1024)        # span 1 to 4
WINDOW_WORDS = 1024 + BLOCK_WORDS
INACTIVE = (0, 0, 0, 0, 0, 37)       # out of ACTIVE, with the integral at 37


@pytest.fixture(scope="module")
def rate_hold_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("rate_hold"), "rate_hold_tb")


def rate_hold_run(image, tmp_path, stimulus):
    """Held rate and span after each of the (clear, active, measure, step_up, step_down, rate) rows."""
    path = tmp_path / "rate_hold.txt"
    path.write_text("".join(" ".join(map(str, row)) + "\n" for row in stimulus))
    rows = run(image, f"+stimulus={path}")
    assert [int(row[0]) for row in rows] == list(range(len(stimulus)))
    return [int(row[1]) for row in rows], [int(row[2]) for row in rows]


def tracking_words(count, every, direction=1, rate=37):
    """ACTIVE words on which the loop tracks, the code stepping once every `every` words."""
    return [(0, 1, 1, int(direction > 0 and k % every == 0), int(direction < 0 and k % every == 0), rate)
            for k in range(count)]


def window_rate(rows, span):
    """The known answer from the window's rows: 1,024 times the difference of the
    mean positions over the late and the early block, over the span, rounded."""
    position = [0]
    for row in rows[:span + BLOCK_WORDS]:
        position.append(position[-1] + row[3] - row[4])
    early = sum(position[:BLOCK_WORDS])
    late = sum(position[span:span + BLOCK_WORDS])
    return math.floor(1024 * (late - early) / (BLOCK_WORDS * span) + 0.5)


def span_ends(first):
    """Words whose edge ends the late block of each span, for a window from word `first`."""
    return [first + span + BLOCK_WORDS - 1 for span in SPANS]


@pytest.mark.parametrize("every, direction", [(10, 1), (10, -1), (5, 1)])
def test_held_rate_measured_over_each_span(rate_hold_image, tmp_path, every, direction):
    # A step every 10 words is 1024 / 10 = 102.4 LSBs, every 5 words 204.8.
    # The window starts after 128 ACTIVE words, and span n ends with its
    # late block, 64 words after the start of the block. Until then the
    # held rate is the filtered integral, 37.
    stimulus = [INACTIVE] * 4 + tracking_words(SETTLE_WORDS + WINDOW_WORDS + 10, every, direction)
    held, span = rate_hold_run(rate_hold_image, tmp_path, stimulus)
    first = 4 + SETTLE_WORDS
    ends = span_ends(first)
    assert ends == [first + 191, first + 319, first + 575, first + 1087]
    assert span[:ends[0]] == [0] * ends[0] and held[:ends[0]] == [37] * ends[0]
    expected = direction * 1024 / every
    for n, end in enumerate(ends, 1):
        following = ends[n] if n < 4 else len(stimulus)
        assert span[end - 1] == n - 1 and span[end:following] == [n] * (following - end)
        assert held[end] == window_rate(stimulus[first:], SPANS[n - 1])
        assert abs(held[end] - expected) <= 1, (n, held[end])
        assert held[end:following] == [held[end]] * (following - end)


def test_held_rate_longest_span_stands_until_replaced(rate_hold_image, tmp_path):
    # The second window, with a step every 8 words (128), does not replace
    # the first one's span 4 with its shorter spans, only with its own span 4.
    first = 4 + SETTLE_WORDS
    stimulus = ([INACTIVE] * 4 + tracking_words(SETTLE_WORDS + WINDOW_WORDS, 10)
                + tracking_words(WINDOW_WORDS + 10, 8))
    held, span = rate_hold_run(rate_hold_image, tmp_path, stimulus)
    one, two = span_ends(first)[3], span_ends(first + WINDOW_WORDS)[3]
    assert 101 <= held[one] <= 103
    assert held[one:two] == [held[one]] * (two - one) and span[one:] == [4] * (len(stimulus) - one)
    assert held[two] == window_rate(stimulus[first + WINDOW_WORDS:], 1024) == 128


@pytest.mark.parametrize("interruption, settle", [
    ((0, 1, 0, 1, 0, 37), 0),          # ACTIVE without tracking, its step not counted
    (INACTIVE, SETTLE_WORDS),          # out of ACTIVE: the 128 words of settling again
])
def test_held_rate_window_restarts_on_a_word_without_measure(rate_hold_image, tmp_path, interruption, settle):
    first = 4 + SETTLE_WORDS
    cut = first + 100
    after = tracking_words(settle + 300, 10)
    stimulus = [INACTIVE] * 4 + tracking_words(SETTLE_WORDS + 100, 10) + [interruption] + after
    stimulus[cut + settle + 250] = (0, 1, 0, 0, 0, 37)
    held, span = rate_hold_run(rate_hold_image, tmp_path, stimulus)
    restart = cut + 1 + settle
    end = span_ends(restart)[0]
    assert end == cut + settle + 192
    assert span[:end] == [0] * end and span[end] == 1
    assert held[end] == window_rate(stimulus[restart:], 128) and 101 <= held[end] <= 103
    # A later word without measure starts the window again but keeps the span.
    assert span[end:] == [1] * (len(stimulus) - end)
    assert held[end:] == [held[end]] * (len(stimulus) - end)


def test_held_rate_clear_forgets_the_span(rate_hold_image, tmp_path):
    # A cold start's clear out of ACTIVE drops span 2 to 0, the held rate
    # back to the integral, and the next window needs the settling again.
    first = 4 + SETTLE_WORDS
    stimulus = ([INACTIVE] * 4 + tracking_words(SETTLE_WORDS + 330, 10) + [(1, 0, 0, 0, 0, 37)]
                + tracking_words(SETTLE_WORDS + 200, 10))
    held, span = rate_hold_run(rate_hold_image, tmp_path, stimulus)
    clear = first + 330
    assert span[clear - 1] == 2 and 101 <= held[clear - 1] <= 103
    end = span_ends(clear + 1 + SETTLE_WORDS)[0]
    assert span[clear:end] == [0] * (end - clear) and held[clear:end] == [37] * (end - clear)
    assert span[end] == 1 and 101 <= held[end] <= 103


def test_held_rate_filters_the_integral_without_a_span(rate_hold_image, tmp_path):
    # Out of ACTIVE the held rate is the integral of the word; in ACTIVE it
    # follows it with a time constant of 64 tracking words, and holds on a
    # word without tracking.
    rates = [100, -50, 200]
    stimulus = [(0, 0, 0, 0, 0, rate) for rate in rates]
    stimulus += [(0, 1, 1, 0, 0, 400)] * 80 + [(0, 1, 0, 0, 0, -300)] * 20 + [(0, 1, 1, 0, 0, -300)] * 100
    held, span = rate_hold_run(rate_hold_image, tmp_path, stimulus)
    assert not any(span)
    model = []
    for _, active, measure, _, _, rate in stimulus:
        if not active:
            filtered = rate * 64
        elif measure:
            filtered = filtered + rate - (filtered >> 6)
        model.append((filtered + 32) >> 6)
    assert held == model
    assert held[:3] == rates
    # 64 words after a step from 200 to 400: 400 - 200 (63/64)^64 = 327.
    assert abs(held[3 + 63] - 327) <= 1
    assert held[83:103] == [held[82]] * 20
    # 100 words after a step from held[82] to -300.
    assert abs(held[-1] - (-300 + (held[82] + 300) * (63 / 64) ** 100)) <= 1.5


# SEQUENCER

FIELDS = ("link_en", "cm_valid", "restart", "clear_timeout", "quiet", "loop_locked", "loop_stuck",
          "reference_lock", "reference_clean", "eye_good", "centre_enable", "centre_restart", "centred")
CENTRED_WORDS = 192             # centred words that end CENTRE
CENTRE_WORDS = 8192             # CENTRE's words before it ends without them


def sequence(steps):
    """Rows of the thirteen inputs from (count, {name: value}) steps, everything else 0 but
    centre_enable, which is 1 unless given, as the CENTRE register comes out of reset."""
    rows = []
    for count, values in steps:
        unknown = set(values) - set(FIELDS)
        assert not unknown, unknown
        values = {"centre_enable": 1, **values}
        rows += [[values.get(name, 0) for name in FIELDS]] * count
    return rows


def sequencer_run(tmp_path, steps, *plusargs):
    stimulus = sequence(steps)
    (tmp_path / "sequence.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in stimulus))
    rows = run(build(tmp_path, "sequencer_tb"), "+stimulus=sequence.txt", *plusargs)
    assert [int(row[0]) for row in rows] == list(range(len(stimulus)))
    keys = ("load_initial", "lms_enable", "loop_search", "loop_update", "loop_fast", "state", "en_afe", "en_clk",
            "timeout", "warm", "hold_rate")
    return {key: [int(row[i + 1]) for row in rows] for i, key in enumerate(keys)}


GOOD = {"link_en": 1, "cm_valid": 1, "loop_locked": 1, "reference_lock": 1, "reference_clean": 1,
        "eye_good": 1, "centred": 1}


def first(values, wanted, start=0):
    return values.index(wanted, start)


def order(states, start=0):
    return [state for index, state in enumerate(states[start:]) if index == 0 or state != states[start + index - 1]]


def test_cold_start_walks_every_state_with_enables_in_order(tmp_path):
    out = sequencer_run(tmp_path, [(3, {}), (40 + CENTRED_WORDS, GOOD)], "+bias=4")
    state = out["state"]
    start = first(state, BIAS_SETTLE)
    assert start == 3
    assert state[start:start + 4] == [BIAS_SETTLE] * 4
    assert state[start + 4] == CDR_LOCK and state[start + 5] == TRAIN
    assert state[start + 5:start + 10] == [TRAIN] * 5
    assert state[start + 10:start + 13] == [DECISION_DIRECTED] * 3
    centre = start + 13
    assert state[centre:centre + CENTRED_WORDS] == [CENTRE] * CENTRED_WORDS
    assert state[centre + CENTRED_WORDS:] == [ACTIVE] * (40 - 13)
    assert order(state) == [OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, CENTRE, ACTIVE]
    assert first(out["en_afe"], 1) == start
    assert first(out["en_clk"], 1) == start + 4
    assert not any(out["timeout"]) and not any(out["warm"])

    # Row w holds the controls of word w, in the state after edge w - 1. In
    # CENTRE the clocks run and the loop updates in its slow gear, and the
    # taps rest; DECISION_DIRECTED and ACTIVE adapt them.
    inside = range(centre + 1, centre + CENTRED_WORDS + 1)
    assert all(out["en_clk"][w - 1] and out["loop_update"][w] and not out["loop_fast"][w] for w in inside)
    assert not any(out["lms_enable"][w] for w in inside)
    assert all(out["lms_enable"][w] for w in range(centre - 2, centre + 1))
    assert all(out["lms_enable"][w] for w in range(centre + CENTRED_WORDS + 1, len(state)))


def test_cold_start_with_the_centring_off_goes_straight_to_active(tmp_path):
    out = sequencer_run(tmp_path, [(3, {}), (40, {**GOOD, "centre_enable": 0})], "+bias=4")
    state = out["state"]
    assert order(state) == [OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, ACTIVE]
    assert state[16:] == [ACTIVE] * (43 - 16)


def centre_run(tmp_path, centre_steps, *plusargs):
    """A cold start with the centring on up to CENTRE, then the given steps from the word whose edge
    enters CENTRE; returns the output and that word."""
    unsettled = {**GOOD, "centred": 0}
    out = sequencer_run(tmp_path, [(2, {}), (13, unsettled)] + centre_steps, *plusargs)
    centre = first(out["state"], CENTRE)
    assert centre == 15
    return out, centre


def test_centre_ends_after_centred_words_in_a_row(tmp_path):
    # 100 centred words, one not, then the run of 192 again from its start:
    # the edge of its last word enters ACTIVE.
    unsettled = {**GOOD, "centred": 0}
    out, centre = centre_run(tmp_path, [(20, unsettled), (100, GOOD), (1, unsettled), (CENTRED_WORDS + 10, GOOD)])
    state = out["state"]
    end = centre + 20 + 100 + 1 + CENTRED_WORDS - 1
    assert state[centre:end] == [CENTRE] * (end - centre)
    assert state[end:] == [ACTIVE] * (len(state) - end)
    assert not any(out["timeout"])


def test_centre_ends_after_its_limit_without_centred_words(tmp_path):
    # CENTRE is a timed state whose own limit is 65,535 words, so it leaves
    # for ACTIVE at 8,192 words, with no time-out flag.
    out, centre = centre_run(tmp_path, [(CENTRE_WORDS + 20, {**GOOD, "centred": 0})])
    state = out["state"]
    assert state[centre:centre + CENTRE_WORDS + 1] == [CENTRE] * (CENTRE_WORDS + 1)
    assert state[centre + CENTRE_WORDS + 1:] == [ACTIVE] * 19
    assert not any(out["timeout"])


@pytest.mark.parametrize("inputs, after", [
    ({"cm_valid": 1}, OFF),                         # link_en low, as in the other training states
    ({**GOOD, "restart": 1}, OFF),
    ({**GOOD, "loop_stuck": 1, "eye_good": 0}, CENTRE),
])
def test_centre_leaves_on_link_enable_low_or_a_restart_only(tmp_path, inputs, after):
    unsettled = {**GOOD, "centred": 0}
    out, centre = centre_run(tmp_path, [(30, unsettled), (1, inputs), (10, {"cm_valid": 1})])
    state = out["state"]
    assert state[centre:centre + 30] == [CENTRE] * 30 and state[centre + 30] == after
    assert not any(out["timeout"]) and not any(out["warm"])


def test_centre_restart_in_active_goes_back_to_centre(tmp_path):
    # The one-word restart takes ACTIVE to CENTRE with the codes it holds:
    # no load, no time-out, and ACTIVE again after 192 centred words. With
    # the centring off, or outside ACTIVE, the restart does nothing.
    active = 15 + CENTRED_WORDS
    out = sequencer_run(tmp_path, [(2, {}), (CENTRED_WORDS + 20, GOOD), (1, {**GOOD, "centre_restart": 1}),
                                   (CENTRED_WORDS + 10, GOOD)])
    state = out["state"]
    restart = 2 + CENTRED_WORDS + 20
    assert first(state, ACTIVE) == active and state[active:restart] == [ACTIVE] * (restart - active)
    assert state[restart:restart + CENTRED_WORDS] == [CENTRE] * CENTRED_WORDS
    assert order(state, restart + CENTRED_WORDS) == [ACTIVE]
    assert out["load_initial"][restart:] == [0] * (len(state) - restart) and not any(out["timeout"])

    out = sequencer_run(tmp_path, [(2, {}), (CENTRED_WORDS + 20, GOOD),
                                   (1, {**GOOD, "centre_restart": 1, "centre_enable": 0}), (20, GOOD)])
    assert order(out["state"], active) == [ACTIVE]
    out = sequencer_run(tmp_path, [(2, {}), (8, {**GOOD, "centred": 0}), (1, {**GOOD, "centre_restart": 1}),
                                   (20, {**GOOD, "centred": 0})])
    assert order(out["state"]) == [OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, CENTRE]


def test_enable_of_clocks_waits_two_words_whatever_the_register(tmp_path):
    out = sequencer_run(tmp_path, [(2, {}), (10, GOOD)], "+bias=0")
    assert first(out["en_clk"], 1) - first(out["en_afe"], 1) == 2


def timed_out(out, state, length):
    """Checks that the lane sat length + 1 words in state and then went to OFF with the flag."""
    states = out["state"]
    start = first(states, state)
    assert states[start:start + length + 1] == [state] * (length + 1)
    assert states[start + length + 1] == OFF
    assert out["timeout"][start + length] == 0 and out["timeout"][start + length + 1] == 1
    return start + length + 1


@pytest.mark.parametrize("state, inputs", [
    (BIAS_SETTLE, {"link_en": 1}),
    (CDR_LOCK, {"link_en": 1, "cm_valid": 1}),
    (TRAIN, {"link_en": 1, "cm_valid": 1, "loop_locked": 1}),
    (DECISION_DIRECTED, {**GOOD, "eye_good": 0}),
])
def test_time_out_on_each_timed_state(tmp_path, state, inputs):
    limits = {BIAS_SETTLE: 30, CDR_LOCK: 40, TRAIN: 50, DECISION_DIRECTED: 60}
    out = sequencer_run(tmp_path, [(2, {}), (200, inputs)])
    end = timed_out(out, state, limits[state])
    # Stays in OFF with the flag while link_en stays high.
    assert out["state"][end:] == [OFF] * (len(out["state"]) - end)
    assert all(out["timeout"][end:])


def test_time_out_waits_for_link_enable_toggle_or_restart(tmp_path):
    waiting = {"link_en": 1, "cm_valid": 1}
    out = sequencer_run(tmp_path, [(2, {}), (60, waiting), (2, {}), (10, waiting),
                                   (60, waiting), (1, {**waiting, "restart": 1}), (5, waiting)])
    states = out["state"]
    assert states[61] == OFF and out["timeout"][61] == 1
    assert states[63] == OFF and states[64] == BIAS_SETTLE
    assert out["timeout"][64] == 1
    restart = 2 + 60 + 2 + 10 + 60
    assert states[restart - 1] == OFF
    assert states[restart] == OFF and out["timeout"][restart] == 0
    assert states[restart + 1] == BIAS_SETTLE


# The cold path below reaches ACTIVE through 192 words of CENTRE, in word 207.
TO_ACTIVE = 30 + CENTRED_WORDS


def test_active_outlasts_every_time_out_and_leaves_on_loss_of_lock(tmp_path):
    out = sequencer_run(tmp_path, [(2, {}), (400, GOOD), (30, {**GOOD, "quiet": 1, "eye_good": 0}),
                                   (5, {**GOOD, "eye_good": 0}), (3, GOOD), (10, {**GOOD, "eye_good": 0})],
                        "+loss=6")
    states = out["state"]
    active = first(states, ACTIVE)
    assert 402 - active > 60
    assert states[active:402 + 30 + 5 + 3] == [ACTIVE] * (402 + 30 + 5 + 3 - active)
    loss = 402 + 30 + 5 + 3 + 5
    assert states[loss - 1] == ACTIVE and states[loss] == CDR_LOCK and out["warm"][loss] == 1
    assert not any(out["timeout"])


def test_stuck_detector_leaves_active_unless_quiet(tmp_path):
    out = sequencer_run(tmp_path, [(2, {}), (TO_ACTIVE, GOOD), (10, {**GOOD, "loop_stuck": 1, "quiet": 1}),
                                   (2, {**GOOD, "loop_stuck": 1})])
    states = out["state"]
    assert states[TO_ACTIVE + 11] == ACTIVE and states[TO_ACTIVE + 12] == CDR_LOCK


def test_idle_entry_freezes_then_drops_clock_then_bias(tmp_path):
    out = sequencer_run(tmp_path, [(2, {}), (TO_ACTIVE, GOOD), (400, {**GOOD, "link_en": 0}), (4, GOOD)])
    states = out["state"]
    leave = 2 + TO_ACTIVE
    back = leave + 400
    assert states[leave - 1] == ACTIVE
    assert states[leave] == ACTIVE and out["lms_enable"][leave] == 0
    assert states[leave + 1] == IDLE and out["en_clk"][leave + 1] == 0 and out["en_afe"][leave + 1] == 1
    assert out["en_afe"][leave + 2] == 0
    assert states[leave + 1:back] == [IDLE] * (back - leave - 1)
    assert states[back] == BIAS_SETTLE and out["warm"][back] == 1 and out["en_afe"][back] == 1
    assert not any(out["load_initial"][leave:])


def test_hold_rate_on_actives_last_frozen_word_only(tmp_path):
    # The loop takes the held rate in the frozen word whose edge enters
    # IDLE, and in no other: not on loss of lock, not in IDLE, not on the
    # way back. One word of link_en low is enough to leave.
    out = sequencer_run(tmp_path, [(2, {}), (TO_ACTIVE, GOOD), (1, {**GOOD, "link_en": 0}), (30, GOOD),
                                   (6, {**GOOD, "eye_good": 0}), (20, GOOD), (5, {**GOOD, "link_en": 0}),
                                   (3, GOOD)], "+loss=6")
    states, hold = out["state"], out["hold_rate"]
    leave = 2 + TO_ACTIVE
    assert states[leave] == ACTIVE and states[leave + 1] == IDLE and out["lms_enable"][leave + 1] == 0
    loss = first(states, CDR_LOCK, leave + 1 + 30)
    assert loss == leave + 1 + 30 + 5 and states[loss - 1] == ACTIVE and out["warm"][loss] == 1
    second = leave + 1 + 30 + 6 + 20
    assert states[second] == ACTIVE and states[second + 1] == IDLE
    assert [w for w, value in enumerate(hold) if value] == [leave + 1, second + 1]


# The idle-exit runs below leave ACTIVE with link_en low in word 224 and
# come back in word 234, the first word of the warm BIAS_SETTLE.
TO_IDLE = [(2, {}), (TO_ACTIVE, GOOD), (10, {**GOOD, "link_en": 0})]
EXIT = 2 + TO_ACTIVE + 10


def test_failed_idle_exit_falls_back_once_to_cold_training(tmp_path):
    absent = {"link_en": 1, "cm_valid": 1}
    out = sequencer_run(tmp_path, TO_IDLE + [(200, absent)])
    states, warm, load = out["state"], out["warm"], out["load_initial"]
    assert states[EXIT] == BIAS_SETTLE and warm[EXIT] == 1
    cdr = first(states, CDR_LOCK, EXIT)
    assert cdr == EXIT + 3
    # Warm CDR_LOCK times out on its own time-out of 20, then one cold
    # CDR_LOCK with the initial taps times out on the cold one of 40.
    fallback = cdr + 20
    assert states[cdr:fallback + 1] == [CDR_LOCK] * (fallback + 1 - cdr)
    assert warm[fallback] == 1 and warm[fallback + 1] == 0
    assert load[EXIT:fallback + 42].count(1) == 1 and load[fallback + 1] == 1
    assert out["timeout"][fallback + 1] == 0
    assert states[fallback + 1:fallback + 42] == [CDR_LOCK] * 41
    assert states[fallback + 42] == OFF and out["timeout"][fallback + 42] == 1
    assert states[fallback + 42:] == [OFF] * (len(states) - fallback - 42)


def test_training_after_a_fallback_skips_centre(tmp_path):
    # The warm CDR_LOCK times out, and the cold training that follows goes
    # from DECISION_DIRECTED to ACTIVE, keeping the centre it had.
    unlocked = {**GOOD, "loop_locked": 0}
    out = sequencer_run(tmp_path, TO_IDLE + [(3 + 21, unlocked), (30, GOOD)])
    states = out["state"]
    fallback = EXIT + 3 + 21
    assert states[fallback - 1] == CDR_LOCK and out["warm"][fallback - 1] == 1
    assert states[fallback] == CDR_LOCK and out["warm"][fallback] == 0 and out["load_initial"][fallback] == 1
    assert order(states, fallback) == [CDR_LOCK, TRAIN, DECISION_DIRECTED, ACTIVE]
    assert first(states, ACTIVE, fallback) == fallback + 1 + 5 + 3
    # The next cold start, from OFF, runs through CENTRE again.
    out = sequencer_run(tmp_path, TO_IDLE + [(3 + 21, unlocked), (30, GOOD), (1, {**GOOD, "restart": 1}),
                                             (30, GOOD)])
    assert CENTRE in out["state"][fallback + 31:]


def test_idle_exit_with_held_codes_skips_training(tmp_path):
    out = sequencer_run(tmp_path, TO_IDLE + [(20, GOOD)])
    states = out["state"]
    # BIAS_SETTLE of the warm length, 3, not the cold 4. CDR_LOCK's four
    # good words already make DECISION_DIRECTED's run of 3, so its first
    # good word ends it. The centring is on, and the idle exit skips CENTRE.
    assert states[EXIT:EXIT + 3] == [BIAS_SETTLE] * 3
    assert states[EXIT + 3:EXIT + 7] == [CDR_LOCK] * 4
    assert states[EXIT + 7:EXIT + 8] == [DECISION_DIRECTED]
    assert states[EXIT + 8:] == [ACTIVE] * (len(states) - EXIT - 8)
    assert TRAIN not in states[EXIT:] and CENTRE not in states[EXIT:]
    assert not any(out["load_initial"][EXIT:])
    assert not any(out["loop_search"])


def test_idle_exit_searches_until_the_eye_is_good_for_four_words(tmp_path):
    # Locked with a bad eye is the detector's unstable zero: the loop steps
    # on, and CDR_LOCK ends only after four locked words with a good eye.
    # A single bad word does not search: the search starts on the second
    # bad word in a row.
    locked_bad = {**GOOD, "eye_good": 0}
    out = sequencer_run(tmp_path, TO_IDLE + [(7, GOOD), (6, locked_bad), (2, GOOD), (1, locked_bad), (3, GOOD),
                                             (1, {**GOOD, "loop_locked": 0}), (10, GOOD)])
    states, search = out["state"], out["loop_search"]
    cdr = first(states, CDR_LOCK, EXIT)
    assert cdr == EXIT + 3
    # inputs of word w act at its edge, so state[w] is the state after word w
    assert all(states[w] == CDR_LOCK for w in range(cdr, EXIT + 20))
    assert [search[w] for w in range(EXIT + 4, EXIT + 21)] == [0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert states[EXIT + 23] == DECISION_DIRECTED and states[EXIT + 22] == CDR_LOCK
    assert TRAIN not in states[EXIT:] and CENTRE not in states[EXIT:]
    assert ACTIVE in states[EXIT + 24:]


@pytest.mark.parametrize("bias, warm_bias, cold_length, warm_length", [
    (4, 3, 4, 3),
    (3, 6, 3, 6),
    (5, 0, 5, 2),     # below two words acts as two on either path
])
def test_idle_exit_bias_settle_takes_its_own_length(tmp_path, bias, warm_bias, cold_length, warm_length):
    out = sequencer_run(tmp_path, TO_IDLE + [(20, GOOD)], f"+bias={bias}", f"+warm_bias={warm_bias}")
    states = out["state"]
    assert first(states, CDR_LOCK) - first(states, BIAS_SETTLE) == cold_length
    assert states[EXIT - 1] == IDLE and states[EXIT] == BIAS_SETTLE
    assert first(states, CDR_LOCK, EXIT) - EXIT == warm_length


@pytest.mark.parametrize("state, after_exit, plusarg, limit", [
    (CDR_LOCK, [(100, {"link_en": 1, "cm_valid": 1})], "timeout_warm_cdr", 13),
    (CDR_LOCK, [(100, {**GOOD, "eye_good": 0})], "timeout_warm_cdr", 13),    # searching all the way
    (CDR_LOCK, [(100, {"link_en": 1, "cm_valid": 1})], "timeout_warm_cdr", 70),
    (DECISION_DIRECTED, [(8, GOOD), (100, {**GOOD, "eye_good": 0})], "timeout_warm_dd", 9),
    (DECISION_DIRECTED, [(8, GOOD), (100, {**GOOD, "eye_good": 0})], "timeout_warm_dd", 75),
])
def test_warm_time_outs_fall_back_to_cold_training(tmp_path, state, after_exit, plusarg, limit):
    # The warm state sits limit + 1 words, as a cold one on its time-out, and
    # then falls back to a cold CDR_LOCK with the initial taps, with no flag.
    # The cold time-outs, 40 and 60, are longer than the short limits and
    # shorter than the long ones, and apply to neither.
    out = sequencer_run(tmp_path, TO_IDLE + after_exit, f"+{plusarg}={limit}", "+dd=8")
    states, warm, load = out["state"], out["warm"], out["load_initial"]
    start = first(states, state, EXIT)
    assert start == EXIT + {CDR_LOCK: 3, DECISION_DIRECTED: 7}[state]
    assert all(warm[EXIT:start + limit + 1])
    assert states[start:start + limit + 1] == [state] * (limit + 1)
    fallback = start + limit + 1
    assert states[fallback] == CDR_LOCK and warm[fallback] == 0
    assert load[EXIT:fallback + 1] == [0] * (fallback - EXIT) + [1]
    assert not any(out["timeout"][:fallback + 1])


@pytest.mark.parametrize("word_8, dd_length", [
    (GOOD, 4),                              # 4 carried from CDR_LOCK and 4 more
    ({**GOOD, "quiet": 1}, 5),              # a quiet word neither counts nor breaks the run
    ({**GOOD, "eye_good": 0}, 9),           # a bad word starts the run again from 0
])
def test_warm_lock_run_carries_into_decision_directed(tmp_path, word_8, dd_length):
    out = sequencer_run(tmp_path, TO_IDLE + [(8, GOOD), (1, word_8), (20, GOOD)], "+dd=8")
    states = out["state"]
    # The cold path's DECISION_DIRECTED takes all 8 words.
    cold = first(states, DECISION_DIRECTED)
    assert first(states, CENTRE, cold) - cold == 8
    assert states[EXIT + 3:EXIT + 7] == [CDR_LOCK] * 4
    warm = first(states, DECISION_DIRECTED, EXIT)
    assert warm == EXIT + 7
    assert first(states, ACTIVE, warm) - warm == dd_length
    assert TRAIN not in states[EXIT:] and CENTRE not in states[EXIT:]


def test_idle_exit_searches_only_on_the_second_bad_word_in_a_row(tmp_path):
    # In the warm CDR_LOCK from word EXIT + 4: bad, good, bad, quiet and bad,
    # bad, bad, bad and unlocked, bad. A quiet word breaks the pair; an
    # unlocked bad word does not search itself but counts as the first of a
    # pair.
    locked_bad = {**GOOD, "eye_good": 0}
    words = [locked_bad, GOOD, locked_bad, {**locked_bad, "quiet": 1}, locked_bad, locked_bad,
             {**locked_bad, "loop_locked": 0}, locked_bad]
    out = sequencer_run(tmp_path, TO_IDLE + [(4, GOOD)] + [(1, word) for word in words] + [(10, GOOD)])
    states, search = out["state"], out["loop_search"]
    assert states[EXIT + 3:EXIT + 12] == [CDR_LOCK] * 9
    assert search[EXIT + 4:EXIT + 12] == [0, 0, 0, 0, 0, 1, 0, 1]
    assert search.count(1) == 2


def test_link_enable_low_in_cold_training_returns_to_off(tmp_path):
    out = sequencer_run(tmp_path, [(2, {}), (8, {"link_en": 1, "cm_valid": 1, "loop_locked": 1}),
                                   (3, {"cm_valid": 1})])
    assert TRAIN in out["state"][:10]
    assert out["state"][10:] == [OFF] * 3 and not any(out["timeout"])


# RESET

def test_every_output_known_in_and_after_reset(tmp_path):
    """The logic bench's own reset testbench: in held reset and every nanosecond after release."""
    image = tmp_path / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_tb", "-o", str(image),
                    str(ROOT / "benches" / "logic" / "reset_tb.sv"), *map(str, RTL)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures["reset_unknown_bits"] == "0", result.stdout
    assert figures["reset_checked_bits"] == "153"
    assert int(figures["reset_checks"]) > 1


# CLOSED LOOP
# A behavioural front end in the testbench: PRBS7 through a fixed pulse
# (300 mV main cursor, post-cursor tail), sampled at the applied code and
# quantised by the slice thresholds.

@pytest.fixture(scope="module")
def lane(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lane"), "lane_tb")


def lane_run(image, *plusargs):
    """The testbench's figures by name, and under "states" its (time in ns, state) changes."""
    result = subprocess.run(["vvp", "-n", str(image), *plusargs],
                            capture_output=True, text=True, cwd=image.parent)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {"states": [], "centre_rates": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "state":
            figures["states"].append((float(fields[1]), int(fields[2])))
        elif fields and fields[0] == "centre_rate":
            figures["centre_rates"].append((int(fields[1]), int(fields[2])))
        elif fields and not line.startswith(("/", "VCD")):
            figures[fields[0]] = [float(value) for value in fields[1:]]
    return figures


def entered(figures, state, after_ns=0.0):
    return next(time for time, value in figures["states"] if value == state and time >= after_ns)


@pytest.mark.parametrize("offset_ui", [0.3, 0.8])
def test_cold_start_and_idle_exit_error_free(lane, offset_ui):
    # Training up to CENTRE within 3 us, then the centring within CENTRE's
    # limit, and the idle exit straight to ACTIVE.
    figures = lane_run(lane, f"+offset_ui={offset_ui}", "+noise_mv=10", "+seed=3")
    states = [value for _, value in figures["states"]]
    assert states[:states.index(ACTIVE) + 1] == [OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, CENTRE, ACTIVE]
    centre_ns = entered(figures, ACTIVE) - entered(figures, CENTRE)
    assert 0 < figures["cold_start_ns"][0] - centre_ns < 3000
    assert 0 < centre_ns <= 16 * (CENTRE_WORDS + 1)
    idle = entered(figures, IDLE)
    assert CENTRE not in [value for time, value in figures["states"] if time > idle]
    assert figures["active_errors"] == [0] and figures["active_state"] == [ACTIVE]
    assert figures["active_held"] == [64, 64]
    assert figures["active_code_pp"][0] <= 4
    assert 0 < figures["idle_exit_ns"][0] < 2000
    assert figures["exit_errors"] == [0] and figures["timeout"] == [0]


def test_idle_rotation_follows_frequency_offset(lane):
    # 100 ppm is 0.1 step a word, 102 in the rate's LSBs of 1/1024 step. The
    # held rate turns the code through 3 us of idle (187.5 words).
    figures = lane_run(lane, "+offset_ui=0.5", "+ppm=100", "+active_ns=3000", "+idle_ns=3000")
    rate = figures["idle_rate"][0]
    assert 50 <= rate <= 125
    turned = (figures["idle_exit_code"][0] - figures["idle_code"][0]) % 128
    assert abs(turned - rate * 187.5 / 1024) <= 2
    assert 0 < figures["idle_exit_ns"][0] < 2000 and figures["exit_errors"] == [0]
    assert figures["timeout"] == [0]


def test_integral_follows_the_far_end_through_centre(lane):
    # 100 ppm off is 102 in the rate's LSBs of 1/1024 step. The integral
    # steps with the filtered gear through CENTRE, so the rate has reached the
    # far end's by the end of CENTRE, whatever training left.
    figures = lane_run(lane, "+offset_ui=0.3", "+ppm=100", "+centre_rates=1", "+active_ns=100")
    rates = [rate for _, rate in figures["centre_rates"]]
    assert len(rates) >= 50 and len(set(rates)) > 1
    assert 70 <= rates[-1] <= 135
    assert figures["active_state"] == [ACTIVE] and figures["timeout"] == [0]


def test_quiet_far_end_before_idle_keeps_the_taps(lane):
    figures = lane_run(lane, "+offset_ui=0.3", "+quiet_ns=1000")
    assert figures["quiet_taps"] == figures["idle_taps"]
    assert 0 < figures["idle_exit_ns"][0] < 2000 and figures["exit_errors"] == [0]


def test_payload_after_training_keeps_active(lane):
    figures = lane_run(lane, "+offset_ui=0.3", "+payload=1", "+active_ns=3200", "+noise_mv=10")
    assert figures["active_held"] == [200, 200]
    assert figures["active_code_pp"][0] <= 4


def test_channel_beyond_reach_times_out(lane):
    figures = lane_run(lane, "+offset_ui=0.3", "+scale=0.3")
    assert figures["cold_start_ns"] == [-1] and figures["timeout"] == [1]


# REGISTERS

def register_table():
    """Fields of the README's register map: (address, high, low, reset, access)."""
    fields = []
    address = None
    text = (ROOT / "README.md").read_text()
    section = text[text.index("### Register map"):]
    section = section[:section.index("\n## ")]
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6 or not cells[2][:1].isdigit():
            continue
        if cells[0]:
            address = int(cells[0], 16)
        high, _, low = cells[2].partition(":")
        fields.append((address, int(high), int(low or high), int(cells[3]), cells[4]))
    return fields


REGISTERS = 0x1D


@pytest.fixture(scope="module")
def register_rows(tmp_path_factory):
    rows = run_tagged(build(tmp_path_factory.mktemp("registers"), "registers_tb"))
    return rows


def run_tagged(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                            cwd=image.parent)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("reset", "written"):
            rows[(fields[0], int(fields[1], 16))] = int(fields[2], 16)
        elif fields and fields[0] == "pulses":
            rows["pulses"] = [int(value) for value in fields[1:]]
    return rows


def test_register_map_has_every_address_once():
    fields = register_table()
    addresses = sorted({field[0] for field in fields})
    assert addresses == list(range(0x1D))
    for address in addresses:
        bits = [bit for a, high, low, _, _ in fields if a == address for bit in range(low, high + 1)]
        assert len(bits) == len(set(bits)) and max(bits) < 16


def test_reset_values_match_the_register_map(register_rows):
    expected = {address: 0 for address in range(REGISTERS)}
    for address, high, low, reset, access in register_table():
        if access != "W":
            assert reset < 1 << (high - low + 1)
            expected[address] |= reset << low
    assert {address: register_rows[("reset", address)] for address in range(REGISTERS)} == expected


def test_writable_bits_match_the_register_map(register_rows):
    # All ones written: RW fields read back full, R fields keep their
    # status value, W and W1C bits read as the status shows.
    expected = {address: 0 for address in range(REGISTERS)}
    for address, high, low, reset, access in register_table():
        mask = ((1 << (high - low + 1)) - 1) << low
        if access == "RW":
            expected[address] |= mask
        elif access.startswith("R"):
            expected[address] |= reset << low
    assert {address: register_rows[("written", address)] for address in range(REGISTERS)} == expected
    assert register_rows["pulses"] == [1, 1, 1, 1]


def test_warm_path_and_held_rate_registers(register_rows, tmp_path):
    # The fields apart from the README, whose map the tests above check with
    # every reset value: BIAS_LENGTH has the warm length 3 above the cold 5,
    # TIMEOUT_WARM the warm DECISION_DIRECTED's time-out above the warm
    # CDR_LOCK's, each a full byte, and HELD_RATE reads only.
    reset = {address: register_rows[("reset", address)] for address in (0x0B, 0x1B, 0x1C)}
    assert reset[0x0B] == 0x0305
    assert reset[0x1B] & 0xFF != 0 and reset[0x1B] >> 8 != 0 and reset[0x1C] == 0
    assert [register_rows[("written", address)] for address in (0x0B, 0x1B, 0x1C)] == [0xFFFF, 0xFFFF, 0x0000]
    # The held rate in two's complement in bits 10:0 and the span in 15:13.
    image = build(tmp_path, "registers_tb")
    for held, span, value in [(-102, 3, 0x679A), (102, 4, 0x8066), (-1023, 1, 0x2401)]:
        rows = run_tagged(image, f"+held_rate={held}", f"+rate_span={span}")
        assert rows[("reset", 0x1C)] == value and rows[("written", 0x1C)] == value


# LOCK CENTRING
# The block runs with the register block's own reset values of CENTRE and
# CENTRE_HYST, read back from its simulation.

WIDEN = 4                       # units that equal sides may add to the step
CENTRING_PAIRS = 24             # pairs of sides in a run, enough for 13 units to the peak and the turns


@pytest.fixture(scope="module")
def centre_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lock_centre"), "lock_centre_tb")


@pytest.fixture(scope="module")
def centre_settings(register_rows):
    control, hysteresis = register_rows[("reset", 0x18)], register_rows[("reset", 0x19)]
    return {"step": (control >> 4) & 0xF, "length": (control >> 8) & 0x7, "turns": (control >> 12) & 0xF,
            "hysteresis": hysteresis & 0xFF}


def centring_run(image, settings, *plusargs):
    """Rows of (word, offset, centre, centred), over CENTRING_PAIRS pairs of sides unless +words is given."""
    if not any(argument.startswith("+words=") for argument in plusargs):
        plusargs += (f"+words={CENTRING_PAIRS * (16 << settings['length'])}",)
    rows = [[int(value) for value in row]
            for row in run(image, *(f"+{name}={value}" for name, value in settings.items()), *plusargs)]
    assert rows, "the testbench printed no words"
    return rows


@pytest.mark.parametrize("start, peak", [(5, 12), (20, 12), (-5, 8)])
def test_centring_ends_at_the_peak_from_either_side(centre_image, centre_settings, start, peak):
    rows = centring_run(centre_image, centre_settings, f"+start={start}", f"+peak={peak}")
    done = [index for index, row in enumerate(rows) if row[3] == 1]
    assert done, "the centring never ended"
    centre = rows[done[0]][2]
    assert abs(centre - peak) <= 1
    # The offset is registered, so it takes the centre one word after the end
    assert all(row[1] == centre for row in rows[done[0] + 1:])


def test_centring_widens_on_a_flat_plant_and_ends_where_it_started(centre_image, centre_settings):
    rows = centring_run(centre_image, centre_settings, "+start=5", "+flat=1")
    assert max(abs(row[1] - 5) for row in rows) == centre_settings["step"] + WIDEN
    done = [row for row in rows if row[3] == 1]
    assert done and done[0][2] == 5


def test_a_pause_takes_the_offset_back_to_the_centre(centre_image, centre_settings):
    rows = centring_run(centre_image, centre_settings, "+start=5", "+peak=12", "+pause_from=100",
                        "+pause_words=40", "+words=200")
    assert rows[100][1] != rows[100][2], "the pause should fall while the offset is off the centre"
    # The offset is registered, so it reaches the centre one word into the pause
    assert all(row[1] == row[2] for row in rows[101:141])
    # The pair starts again after the pause, on the early side
    assert rows[141][1] > rows[141][2]
