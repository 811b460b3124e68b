# generated document table tests

source tcl/doc_tables.tcl

# Replace a block's body and keep the text around it
set text "intro\n<!-- results: generated -->\n| old |\n<!-- end of results -->\nafter\n"
set spliced [doctables::splice $text results "| new |"]
check "block body replaced" {$spliced eq "intro\n<!-- results: generated -->\n| new |\n<!-- end of results -->\nafter\n"}
check "second splice gives the same text" {[doctables::splice $spliced results "| new |"] eq $spliced}

# Refuse a missing or unclosed block
check_error "missing block fails" {doctables::splice "intro\n" results "| new |"} "*no opening comment*"
check_error "unclosed block fails" {doctables::splice "<!-- fom: x -->\n| old |\n" fom "| new |"} "*not closed*"
