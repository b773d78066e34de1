#!/usr/bin/env python3
"""Phase word check against the measurement library"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from cicla import measure  # noqa: E402

LATENCIES = [20, 150]


def clean_pattern(code):
    return sum(1 << ((code - k) % 8) for k in range(4))


def decode(bits):
    """Nearest clean code, first of the lowest run of equally near codes."""
    distance = [bin(bits ^ clean_pattern(t)).count("1") for t in range(8)]
    nearest = min(distance)
    tied = [d == nearest for d in distance]
    starts = [t for t in range(8) if tied[t] and not tied[(t - 1) % 8]]
    return starts[0] if starts else 0


def is_bubble(bits):
    ends = sum(1 for k in range(8) if (bits >> k) & 1 and not (bits >> ((k + 1) % 8)) & 1)
    pair_equal = any(((bits >> k) & 1) == ((bits >> (k + 4)) & 1) for k in range(4))
    return ends != 1 or pair_equal


def read_dump(path):
    """Clean-case and bit-pattern results, keyed by logic clock latency (ps)."""
    words, patterns = {}, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("word", "pattern"):
            continue
        try:
            latency = int(fields[1])
            if fields[0] == "word" and len(fields) == 6:
                key = (int(fields[2], 16), int(fields[3]), int(fields[4]))
                words.setdefault(latency, {}).setdefault(key, []).append(int(fields[5]))
            elif fields[0] == "pattern" and len(fields) == 5:
                patterns.setdefault(latency, {}).setdefault(int(fields[2], 16), []).append(
                    (int(fields[3]), int(fields[4])))
            else:
                raise ValueError("wrong field count")
        except ValueError as problem:
            raise SystemExit(f"FAIL {path}:{number}: unreadable line '{line}' ({problem})")
    return words, patterns


def compare_words(words):
    """Compare every clean code and copy pair with measure.phase_word."""
    failures = 0
    expected_keys = {(clean_pattern(t), a, b) for t in range(8) for a in range(64) for b in range(64)}
    missing = expected_keys - set(words)
    extra = set(words) - expected_keys
    if missing or extra:
        print(f"FAIL {len(missing)} clean cases missing, {len(extra)} unexpected")
        failures += len(missing) + len(extra)
    for (bits, copy_a, copy_b), values in sorted(words.items()):
        want = measure.phase_word(bits, copy_a, copy_b)
        if len(values) != 1 or values[0] != want:
            failures += 1
            if failures <= 10:
                print(f"FAIL tdc {bits:02x} cnt_a {copy_a} cnt_b {copy_b}: P {values}, measure {want}")
    return failures


def compare_patterns(patterns):
    """Check the decoder's code and bubble flag on every bit pattern."""
    failures = 0
    if set(patterns) != set(range(256)):
        print(f"FAIL bit patterns missing: {sorted(set(range(256)) - set(patterns))[:10]}")
        failures += 1
    for bits, values in sorted(patterns.items()):
        want = (decode(bits), int(is_bubble(bits)))
        if len(values) != 1 or values[0] != want:
            failures += 1
            if failures <= 10:
                print(f"FAIL pattern {bits:02x}: code, bubble {values}, expected {want}")
        elif not is_bubble(bits) and measure.tdc_code(bits) != values[0][0]:
            failures += 1
            print(f"FAIL pattern {bits:02x}: code {values[0][0]}, measure {measure.tdc_code(bits)}")
    return failures


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: compare_phase_word.py DUMP")
    words, patterns = read_dump(sys.argv[1])
    failures = 0
    if sorted(words) != LATENCIES or sorted(patterns) != LATENCIES:
        print(f"FAIL dump covers latencies {sorted(words)} and {sorted(patterns)}, not {LATENCIES}")
        failures += 1

    for latency in LATENCIES:
        print(f"# logic clock {latency} ps after the reference: {len(words.get(latency, {}))} clean "
              f"cases, {len(patterns.get(latency, {}))} bit patterns read")
        failures += compare_words(words.get(latency, {}))
        failures += compare_patterns(patterns.get(latency, {}))
        print(f"# {failures} failures so far")

    bubbles = sum(is_bubble(bits) for bits in range(256))
    print(f"# {256 - bubbles} clean patterns, {bubbles} bubbles")
    if failures:
        raise SystemExit(1)
    print("PASS compare_phase_word")


if __name__ == "__main__":
    main()
