from itarix import spicelog


def test_fallback_is_seen():
    log = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
          "Warning: source stepping failed\nNote: Transient op started\n"
    assert spicelog.fell_back(log)


def test_converged_log_is_clean():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n"
    assert not spicelog.fell_back(log)
