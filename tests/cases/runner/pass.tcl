case true_passes -- true
case false_fails -expect fail -- false
case echo_says -says {hello [0-9]+} -- echo hello 42
