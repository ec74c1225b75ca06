#!/usr/bin/env python3
"""Model bench: block benches of one corner, the fitted loop model and its figures."""

from deckrun import Corner, bench_main, note
import blocks


def main():
    corner = Corner()
    note("corner %s, vdd %.2f V, %.0f C" % (corner.name, corner.vdd, corner.temp))
    blocks.blocks(corner)


if __name__ == "__main__":
    bench_main(main)
