PERIOD = 127


def prbs7(seed, count=PERIOD):
    """PRBS7 bits of x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7].

    The seed holds the seven bits before the first one returned, the latest
    in bit 0, so a self-synchronising checker that has seen those seven bits
    predicts every bit returned here.
    """
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TypeError(f"seed must be an int, not {type(seed).__name__}")
    if not 0 < seed < 128:
        raise ValueError(f"seed must be a nonzero 7-bit value, not {seed}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a whole number of bits, not {count!r}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits


def check(bits):
    """Positions, from the eighth bit on, that break the PRBS7 recurrence."""
    return [n for n in range(7, len(bits)) if bits[n] != bits[n - 6] ^ bits[n - 7]]
