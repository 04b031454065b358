# The PRBS7 checker locked on a dead lane

The checker predicts each bit from the bits 6 and 7 before it, and a bit that differs from its prediction is a mismatch. A run of zeros predicts itself (0 xor 0 xor 0), so a word of zeros had no mismatch. With `data` held at zero from reset the checker locked after four words and read no error, and a lane whose data turned to zeros after lock kept its lock and stopped counting. A lane that had lost its signal read back as locked and error-free.

Two cases were added to the logic bench and run on the old checker (the register defaults had already moved to `rtl/rx_ctrl_pkg.sv`, with the same values):

- `zeros_from_reset` printed `lock_cycles=1007 prbs_lock=1 prbs_errors=0` over 1000 words of zeros;
- `signal_lost` printed `lock_before=1 errors_before=0 lock_after=1 errors_after=4`, so only the word of the change was counted.

PRBS7 never has more than six zeros in a row, so a bit that ends a run of seven zeros is an error whatever the alignment of the sequence. The checker now marks every such bit, counts each marked or mismatched position once, and treats a word with a marked bit as unclean. Such a word clears the count towards lock while unlocked. While locked its errors are counted and the lock is dropped. A word of zeros can therefore never lock the checker, and a lane that goes to zeros adds the errors of the word in which the zeros first reach seven in a row, then drops its lock (58 or more when the zeros start with a word). All ones and alternating bits already failed the prediction on every word or every second bit.

On the mended checker the whole logic bench passed (12 cases, no failure): `zeros_from_reset` printed `lock_cycles=0 prbs_lock=0` and `signal_lost` printed `lock_before=1 errors_before=0 lock_after=0 errors_after=63 relocks=0`. `tests/test_rx_ctrl_checker.py` drives the checker directly and also runs it with the zero rule taken out.

    signoff sim signoff/lane.toml logic --corner tt --out build/h2/logic_base
    signoff sim signoff/lane.toml logic --corner tt --out build/h2/logic_fix3
