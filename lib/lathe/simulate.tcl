# Running a bench deck outside signoff, as signoff assembles it
