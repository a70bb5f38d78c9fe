"""PRBS7 and the word streams that the logic hands the serializer."""

import numpy as np

WORD_BITS = 8


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), first bit first."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a nonzero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = new
        state = ((state << 1) | new) & 0x7F
    return bits


def post_stream(main):
    """Post-cursor stream: the main stream one bit late and inverted."""
    main = np.asarray(main, dtype=np.int8)
    post = np.empty_like(main)
    post[0] = 1 - main[0]
    post[1:] = 1 - main[:-1]
    return post


def words(bits):
    """Split a stream into 8-bit words, bit 0 of each word sent first."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size % WORD_BITS:
        raise ValueError("stream length must be a whole number of words")
    return bits.reshape(-1, WORD_BITS)


def prbs15(count, seed=0x7FFF):
    """PRBS15 (x^15 + x^14 + 1), first bit first."""
    if not 0 < seed < 1 << 15:
        raise ValueError("PRBS15 seed must be a nonzero 15-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        bits[index] = new
        state = ((state << 1) | new) & 0x7FFF
    return bits
