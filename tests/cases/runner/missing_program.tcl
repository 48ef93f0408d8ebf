case no_such_program -- nokit_no_such_program
