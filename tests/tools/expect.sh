# Checks shared by the tool tests
# The caller sets tool (the name printed) and failed (the count of wrong cases).

# Count the case wrong unless grep with the given flags finds the pattern
expect_grep() {
  local flags=$1 wording=$2 name=$3 pattern=$4 file=$5
  if grep "$flags" -- "$pattern" "$file" > /dev/null; then
    echo "$tool test $name: ok"
  else
    echo "$tool test $name: WRONG, no line $wording '$pattern'"
    sed 's/^/    /' "$file"
    failed=$((failed + 1))
  fi
}

# Pass when a line of the file is exactly the pattern
expect_line() { expect_grep -xF is "$@"; }

# Pass when a line of the file holds the pattern
expect_text() { expect_grep -F holds "$@"; }
