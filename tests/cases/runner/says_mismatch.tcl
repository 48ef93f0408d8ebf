case wrong_words -says {goodbye} -- echo hello
