namespace eval arbtrim::bank {}
