Part of the sign-off run of commit 25fe4fe (`bash .ci/run` in a fresh clone): report.json and
spec/values.csv cut to the rows of tests/cases/datasheet_gazfa.toml, and every bench's command.log,
the logic bench's cut to its figure lines.
