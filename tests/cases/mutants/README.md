# Mutant runner cases

Each patch feeds tests/mutants.test one case of applying a mutant. All of them change tree/note.txt, a file of seven lines, as the following table shows.

| case | change |
|------|--------|
| applies.patch | the fourth line gains the word changed |
| stale.patch | the fourth line is changed, but the patch expects it to read fourth row |
| fuzzy.patch | the fourth line is changed, with one line of context that the file does not hold |
| garbage.patch | the patch holds its leading text and no change |
| unmarked.patch | the change of applies.patch, with a first line that does not say it is a deliberate test bug |
