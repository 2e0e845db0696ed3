# cases of tests/cases/specs where the tool is known wrong, from make specs and its search; kind is sign-off for
# a returned sizing that fails its sign-off, refused for a refusal whose search signed off a candidate
