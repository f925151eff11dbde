from measure import MeasureError
from measure.sinc3 import check_bits

# second-order loop of the architecture, with b2 = 2 * a2 * b1
A2 = 0.5
B1 = 0.25
B2 = 0.25


def weights(cycles):
    """Weight of each decision in the DC estimate, from the first (cycles + 1) to the last (2)."""
    if cycles < 2:
        raise MeasureError(f"{cycles} cycles, the weighted count needs at least 2")
    return [cycles + 1 - index for index in range(cycles)]


def weighted_count(bits, full_scale):
    """DC input in volts from the 0/1 decisions of the loop started from zero state.

    Summing the loop equations gives x2(N) = a2*b1*(u*N(N-1)/2 - F*sum((N+1-k)*v(k))), so
    the weighted mean below is exact up to x2(N) / (a2*b1*N(N-1)/2). The first decision
    v(0) is part of the record, since it sets the first DAC charge.
    """
    check_bits(bits)
    cycles = len(bits)
    total = sum(weight * (2 * bit - 1) for weight, bit in zip(weights(cycles), bits))
    return full_scale * total / (cycles * (cycles - 1) / 2)


def ideal_loop(vin, cycles, full_scale, first=-1):
    """Decisions of the ideal loop from zero state; the first decision is given, not taken."""
    first_integrator = second_integrator = 0.0
    bits = []
    for index in range(cycles):
        decision = first if index == 0 else (1 if second_integrator > 0 else -1)
        bits.append(1 if decision > 0 else 0)
        feedback = decision * full_scale
        first_integrator, second_integrator = (first_integrator + B1 * (vin - feedback),
                                               second_integrator + A2 * first_integrator - B2 * feedback)
    return bits
