"""trim: the code that the trim search picks for a 50 mV-peak 1 MHz tone, trimmed at 27 C and
1.2 V at the corner's process (and mismatch sample). Figure: code."""

import howrip_tb as tb
import trimsearch


def main():
    print(f"code = {trimsearch.search(0.050)}")
    return 0


if __name__ == "__main__":
    tb.command("trim", main)
