Run folders of `signoff sim ... offset --samples 3` for tests/test_mismatch.py,
one a corner: ff_hot (room 20 sigma, met), tt (room 3 sigma, fails),
ss_cold (sample 2 garbled, sample 3 missing).
