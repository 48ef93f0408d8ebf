case true_expected_to_fail -expect fail -- true
