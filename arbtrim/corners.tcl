namespace eval arbtrim::corners {}
