from functools import lru_cache

import sympy


# The tests take this as the second solution of the charge balance, written
# apart from the numeric one.
@lru_cache(maxsize=None)
def symbolic_balance(count):
    x = sympy.symbols(f"x_1:{count + 1}", positive=True)
    loss = sympy.symbols(f"q_1:{count + 1}", nonnegative=True)
    discharged = sympy.symbols(f"d_1:{count + 1}")
    charged = sympy.symbols(f"v_1:{count + 1}")

    # equations 8 to 11, with the load at VDD before the first step
    before_discharge = (sympy.Integer(1),) + discharged
    equations = [
        sympy.Eq(before_discharge[index] + charged[index] * x[index] - loss[index], discharged[index] * (1 + x[index]))
        for index in range(count)
    ]

    # equations 12 to 15, with the load at VSS after the short
    after_charge = charged + (sympy.Integer(0),)
    equations += [
        sympy.Eq(after_charge[index + 1] + discharged[index] * x[index] - loss[index], charged[index] * (1 + x[index]))
        for index in range(count)
    ]

    solution = sympy.solve(equations, list(charged) + list(discharged), dict=True)
    if len(solution) != 1:
        raise ValueError(f"the charge balance for n = {count} has {len(solution)} solutions")
    solution = solution[0]
    return (
        x,
        loss,
        tuple(sympy.cancel(solution[symbol]) for symbol in discharged),
        tuple(sympy.cancel(solution[symbol]) for symbol in charged),
    )


def evaluate(count, ratios, losses):
    x, loss, discharged, charged = symbolic_balance(count)
    values = dict(zip(x, ratios))
    values.update(zip(loss, losses))
    return (
        tuple(float(expression.evalf(30, subs=values)) for expression in discharged),
        tuple(float(expression.evalf(30, subs=values)) for expression in charged),
    )
