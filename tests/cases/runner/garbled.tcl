case unbalanced -- echo {
