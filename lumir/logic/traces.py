def _bits(name, values):
    values = list(values)
    for value in values:
        if value not in (0, 1):
            raise ValueError(f"{name} holds {value!r}, not 0 or 1")
    return values


def changes(values):
    """Times a sequence changes value."""
    values = list(values)
    return sum(1 for before, after in zip(values, values[1:]) if after != before)


def release_advances(internal_n, output):
    """Cycles by which an active-low internal reset leaves reset ahead of the active-high output it shadows.

    Both are sampled once a cycle. Returns the advance of every release of output, negative when the internal
    reset followed it and None when it never did, and the number of assertions of output that the internal
    reset had not joined by the same cycle.
    """
    internal_n = _bits("internal_n", internal_n)
    output = _bits("output", output)
    if len(internal_n) != len(output):
        raise ValueError(f"{len(internal_n)} samples of the internal reset against {len(output)} of the output")
    if not output:
        raise ValueError("no samples")

    advances, late = [], 0
    released_at = 0 if internal_n[0] else None
    for i in range(1, len(output)):
        if internal_n[i] and not internal_n[i - 1]:
            released_at = i
        elif not internal_n[i]:
            released_at = None
        if output[i - 1] and not output[i]:
            if released_at is not None:
                advances.append(i - released_at)
            else:
                later = next((j for j in range(i + 1, len(output)) if internal_n[j]), None)
                advances.append(None if later is None else i - later)
        if output[i] and not output[i - 1] and internal_n[i]:
            late += 1
    return advances, late


def steady_before(samples, flag=0):
    """For every rise of field flag, the samples before it over which the other fields already held their values."""
    samples = [tuple(sample) for sample in samples]
    if any(len(sample) != len(samples[0]) for sample in samples):
        raise ValueError("samples of unequal width")

    def others(sample):
        return sample[:flag] + sample[flag + 1:]

    steady = []
    for i in range(1, len(samples)):
        if samples[i][flag] and not samples[i - 1][flag]:
            j = i
            while j > 0 and others(samples[j - 1]) == others(samples[i]):
                j -= 1
            steady.append(i - j)
    return steady
