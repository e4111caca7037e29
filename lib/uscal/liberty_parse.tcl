# liberty_parse.tcl --
#
#	Liberty reader: turns Liberty text into the tree described in
#	liberty.tcl.  The whole text is split into tokens by one regular
#	expression; a loop over the tokens builds the groups with an explicit
#	stack.  Line numbers are only worked out when an error is raised, by
#	tokenising again with -indices.
#
#	Syntax accepted:
#	    NAME : VALUE ;                 simple attribute (';' optional)
#	    NAME ( ARG, ARG ... ) ;        complex attribute (';' optional)
#	    NAME ( ARG, ARG ... ) { ... }  group
#	/* */ comments, backslash-newline continuations, and quoted strings
#	with backslash escapes, all of which OpenSTA's Liberty reader reads
#	too; and // line comments, which it does not: OpenSTA 3.1.0's
#	read_liberty stops at such a line with "syntax error" (its message
#	164), so a library that reads here with a // comment may still fail
#	in OpenSTA.  The writer puts its only comment, the one that opens
#	a file, in /* */.

namespace eval ::uscal::liberty {
    # One token: quoted string, block comment, line comment, backslash
    # continuation, punctuation, bare word, or any other single character
    # (which the parser reports as an error).
    variable tokenRE {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|\\[ \t]*\r?\n|[(){}:;,]|(?:[^\s(){}:;,"\\/]|/(?![/*]))+|\S}
    # Tokens that carry no syntax (comments and continuations).
    variable skipRE {^(?:/\*|//|\\[ \t]*\r?\n)}
}

# ::uscal::liberty::parse_file --
#
#	Read and parse one Liberty file.
#
# Arguments:
#	path	file to read.
# Results:
#	The tree of the file's top group (normally {group library ...}).
# Errors:
#	Cannot open the file; syntax errors as for parse_string, naming path.

proc ::uscal::liberty::parse_file {path} {
    set f [open $path r]
    try {
	fconfigure $f -encoding utf-8 -translation auto
	set text [read $f]
    } finally {
	close $f
    }
    return [parse_string $text $path]
}

# ::uscal::liberty::parse_string --
#
#	Parse Liberty text.
#
# Arguments:
#	text		the Liberty text.
#	filename	name used in error messages (default "<string>").
# Results:
#	The tree of the single top-level group.
# Errors:
#	"FILE:LINE: message" with -errorcode {USCAL LIBERTY SYNTAX} on any
#	syntax error, or when the text holds no or several top statements.

proc ::uscal::liberty::parse_string {text {filename <string>}} {
    variable tokenRE
    variable skipRE
    set toks [lsearch -all -inline -not -regexp \
		  [regexp -all -inline $tokenRE $text] $skipRE]
    set top [ParseTokens $toks $text $filename]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group"} {
	SyntaxError $text $filename [llength $toks] \
	    "expected exactly one top-level group, found [llength $top]\
	     statements"
    }
    return [lindex $top 0]
}

# ::uscal::liberty::ParseTokens --
#
#	Build the list of top-level statements from the token list.
#
# Arguments:
#	toks		tokens, comments and continuations removed.
#	text, filename	only for error messages.
# Results:
#	List of top-level nodes.
# Errors:
#	Syntax errors, see SyntaxError.

proc ::uscal::liberty::ParseTokens {toks text filename} {
    set n [llength $toks]
    set i 0
    set kids {}
    set stack {}
    while {$i < $n} {
	set tok [lindex $toks $i]
	if {$tok eq "\}"} {
	    if {![llength $stack]} {
		SyntaxError $text $filename $i "unmatched '\}'"
	    }
	    lassign [lindex $stack end] type gargs saved
	    set stack [lrange $stack 0 end-1]
	    lappend saved [list group $type $gargs $kids]
	    set kids $saved
	    unset saved
	    incr i
	    if {[lindex $toks $i] eq ";"} { incr i }
	    continue
	}
	if {![IsWord $tok]} {
	    SyntaxError $text $filename $i "expected attribute or group\
		name, found '$tok'"
	}
	set sep [lindex $toks [incr i]]
	if {$sep eq ":"} {
	    set val [lindex $toks [incr i]]
	    if {$val eq "\""} {
		SyntaxError $text $filename $i "unterminated string"
	    } elseif {$i >= $n || ![IsValue $val]} {
		SyntaxError $text $filename $i "attribute $tok: expected a\
		    value after ':'"
	    }
	    lappend kids [list attr $tok [Unquote $val]]
	    if {[lindex $toks [incr i]] eq ";"} { incr i }
	    continue
	}
	if {$sep ne "("} {
	    SyntaxError $text $filename $i "$tok: expected ':' or '('"
	}
	# Argument list up to ')'.
	set args {}
	set want value
	while 1 {
	    set a [lindex $toks [incr i]]
	    if {$i >= $n} {
		SyntaxError $text $filename $n "$tok: missing ')'"
	    } elseif {$a eq ")"} {
		break
	    } elseif {$a eq ","} {
		if {$want eq "value"} {
		    SyntaxError $text $filename $i "$tok: empty argument"
		}
		set want value
	    } elseif {$a eq "\""} {
		SyntaxError $text $filename $i "unterminated string"
	    } elseif {[IsValue $a]} {
		lappend args [Unquote $a]
		set want comma
	    } else {
		SyntaxError $text $filename $i "$tok: unexpected '$a' in\
		    argument list"
	    }
	}
	set next [lindex $toks [incr i]]
	if {$next eq "\{"} {
	    lappend stack [list $tok $args $kids $i]
	    set kids {}
	    incr i
	} else {
	    lappend kids [list complex $tok $args]
	    if {$next eq ";"} { incr i }
	}
    }
    if {[llength $stack]} {
	set open [lindex $stack end]
	SyntaxError $text $filename $n "missing '\}' for group\
	    [lindex $open 0] ([join [lindex $open 1] ,]) opened at line\
	    [TokenLine $text [lindex $open 3]]"
    }
    return $kids
}

# ::uscal::liberty::IsWord --
#
#	True when a token is a bare word (a name).
#
# Arguments:
#	tok	one token.
# Results:
#	1 or 0.

proc ::uscal::liberty::IsWord {tok} {
    return [regexp {^[^\s(){}:;,"\\]+$} $tok]
}

# ::uscal::liberty::IsValue --
#
#	True when a token can be a value: a bare word or a complete quoted
#	string.
#
# Arguments:
#	tok	one token.
# Results:
#	1 or 0.

proc ::uscal::liberty::IsValue {tok} {
    if {[string index $tok 0] eq "\""} {
	return [expr {[string length $tok] >= 2
		      && [string index $tok end] eq "\""}]
    }
    return [IsWord $tok]
}

# ::uscal::liberty::Unquote --
#
#	Strip the quotes of a string token, drop backslash-newline
#	continuations inside it and resolve backslash escapes.
#
# Arguments:
#	tok	a value token.
# Results:
#	The unquoted string (bare words are returned unchanged).

proc ::uscal::liberty::Unquote {tok} {
    if {[string index $tok 0] ne "\""} {
	return $tok
    }
    set s [string range $tok 1 end-1]
    if {[string first \\ $s] >= 0} {
	regsub -all {\\[ \t]*\r?\n} $s {} s
	regsub -all {\\(.)} $s {\1} s
    }
    return $s
}

# ::uscal::liberty::TokenLine --
#
#	Line number of the K-th significant token (comments and
#	continuations not counted).  Slow; used only for messages.
#
# Arguments:
#	text	the Liberty text.
#	k	token index; past the end means the last line.
# Results:
#	1-based line number.

proc ::uscal::liberty::TokenLine {text k} {
    variable tokenRE
    variable skipRE
    set seen 0
    set offset [string length $text]
    foreach span [regexp -all -inline -indices $tokenRE $text] {
	lassign $span from to
	if {[regexp $skipRE [string range $text $from $to]]} {
	    continue
	}
	if {$seen == $k} {
	    set offset $from
	    break
	}
	incr seen
    }
    set before [string range $text 0 [expr {$offset - 1}]]
    if {$offset >= [string length $text]} {
	set before [string trimright $before]
    }
    return [expr {[regexp -all \n $before] + 1}]
}

# ::uscal::liberty::SyntaxError --
#
#	Raise a syntax error naming file and line.
#
# Arguments:
#	text, filename	source of the tokens.
#	k		index of the offending token.
#	msg		what is wrong.
# Results:
#	Never returns.
# Errors:
#	"FILE:LINE: msg", -errorcode {USCAL LIBERTY SYNTAX}.

proc ::uscal::liberty::SyntaxError {text filename k msg} {
    set line [TokenLine $text $k]
    return -level 2 -code error -errorcode {USCAL LIBERTY SYNTAX} \
	"$filename:$line: $msg"
}
