import sys

from sector_fuse.logic import ROOT, run_benches

# Testbench, its source and the figures that it prints
BENCHES = [
    ('fuse_seq32_tb', ROOT / 'tb' / 'fuse_seq32_tb.sv', ('failures', 'requests_checked')),
    ('fuse_seq32_reset_tb', ROOT / 'tb' / 'fuse_seq32_reset_tb.sv', ('unknown_outputs', 'pgm_in_reset')),
]
FIGURES = ('failures', 'requests_checked', 'unknown_outputs', 'pgm_in_reset')


def main(argv):
    run_benches(BENCHES, FIGURES, argv)


if __name__ == '__main__':
    try:
        main(sys.argv)
    except (OSError, ValueError, RuntimeError) as error:
        print(f'logic32: {error}', file=sys.stderr)
        sys.exit(1)
